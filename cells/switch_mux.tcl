# Tap multiplexer gate. Low-threshold devices close the mid-rail dead zone at ss,
# -40 C and 1.62 V; the long PMOS keeps its off leakage at ff, 85 C to about 0.2 nA.
source [file join [file dirname [info script]] common.tcl]

set p [ristep::params {nmodel nfet_01v8_lvt wn 4 ln 0.15 pmodel pfet_01v8_lvt wp 4 lp 1 out build/gds}]
set bbox [ristep::tgate switch_mux $p]
ristep::finish switch_mux [dict get $p out]/switch_mux.gds $bbox
quit -noprompt
