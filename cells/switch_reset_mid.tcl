# Top-plate reset switch S1 and its copy for the slices whose mirror tap lies near mid-rail,
# where neither narrow device conducts well at ss, -40 C and 1.62 V; the wider NMOS carries it.
source [file join [file dirname [info script]] common.tcl]

set p [ristep::params {nmodel nfet_01v8_lvt wn 4 ln 0.15 pmodel pfet_01v8_lvt wp 0.42 lp 2 out build/gds}]
set bbox [ristep::tgate switch_reset_mid $p]
ristep::finish switch_reset_mid [dict get $p out]/switch_reset_mid.gds $bbox
quit -noprompt
