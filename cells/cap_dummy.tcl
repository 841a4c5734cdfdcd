# Dummy MiM unit of the array ring, both plates on DUM
source [file join [file dirname [info script]] common.tcl]

set p [ristep::params {w 3.5 l 3.5 pitch_x 6.5 pitch_y 5.7 margin 0.3 channel 0.6 tab 0.4 out build/gds}]
set bbox [ristep::mim_unit cap_dummy $p 1]
ristep::finish cap_dummy [dict get $p out]/cap_dummy.gds $bbox
quit -noprompt
