# Input sampling gate. Low-threshold devices hold the bottom plates firmly at every input
# level at ss, -40 C and 1.62 V, so the reset switch's charge splits the same way in the
# array as in the replica. Its off leakage only loads driven nodes.
source [file join [file dirname [info script]] common.tcl]

set p [ristep::params {nmodel nfet_01v8_lvt wn 16 ln 0.15 pmodel pfet_01v8_lvt wp 16 lp 1 out build/gds}]
set bbox [ristep::tgate switch_vin $p]
ristep::finish switch_vin [dict get $p out]/switch_vin.gds $bbox
quit -noprompt
