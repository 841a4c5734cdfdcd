# Strobed latch of the comparator
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] latch_cell.tcl]

set p [ristep::params {w 4 l 2 logic_l 0.5 out build/gds}]
set pins [ristep::latch_cell latch $p]
puts "latch pins: $pins"
ristep::finish latch [dict get $p out]/latch.gds [dict get $pins bbox]
quit -noprompt
