# Half unit of the reference string, res_xhigh_po in its own substrate guard ring
source [file join [file dirname [info script]] common.tcl]

set p [ristep::params {w 1.41 l 14 out build/gds}]
set w [dict get $p w]
set l [dict get $p l]
set model [format "res_xhigh_po_%s" [string map {. p} [format %.2f $w]]]

ristep::start res_half
lassign [ristep::device sky130::sky130_fd_pr__$model xr 0 0 w $w l $l guard 1 viagl 100] dev_w dev_h

# heads in the generator's layout, centred on the device
set cx [expr {$dev_w / 2.0}]
set head_x1 [expr {$cx - $w / 2.0 + 0.05}]
set head_x2 [expr {$cx + $w / 2.0 - 0.05}]
set head 2.105
ristep::pin A m1 $head_x1 0.805 $head_x2 [expr {0.805 + $head}] 1
ristep::pin B m1 $head_x1 [expr {$dev_h - 0.805 - $head}] $head_x2 [expr {$dev_h - 0.805}] 2
ristep::pin VSS m1 0.15 0.29 0.38 [expr {$dev_h - 0.29}] 3
ristep::finish res_half [dict get $p out]/res_half.gds [list 0 0 $dev_w $dev_h]
quit -noprompt
