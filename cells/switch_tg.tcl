# Bottom-plate transmission gate
source [file join [file dirname [info script]] common.tcl]

set p [ristep::params {nmodel nfet_01v8 wn 1 ln 0.15 pmodel pfet_01v8 wp 2 lp 0.15 out build/gds}]
set bbox [ristep::tgate switch_tg $p]
ristep::finish switch_tg [dict get $p out]/switch_tg.gds $bbox
quit -noprompt
