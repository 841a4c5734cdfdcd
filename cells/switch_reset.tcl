# Top-plate reset switch S1 and its copy on the replica. Low-threshold devices conduct at
# every tap at ss, -40 C and 1.62 V; the long PMOS keeps the floating top plate's leakage to
# a few pA at ff, 85 C and 1.62 V, where a 2/0.15 regular PMOS leaks 0.4 nA.
source [file join [file dirname [info script]] common.tcl]

set p [ristep::params {nmodel nfet_01v8_lvt wn 0.42 ln 0.15 pmodel pfet_01v8_lvt wp 0.42 lp 2 out build/gds}]
set bbox [ristep::tgate switch_reset $p]
ristep::finish switch_reset [dict get $p out]/switch_reset.gds $bbox
quit -noprompt
