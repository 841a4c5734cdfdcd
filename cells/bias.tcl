# Bias block: tail diode and mirror, bleed reference diodes and the two bypass MiMs
source [file join [file dirname [info script]] common.tcl]

set p [ristep::params {tail_w 4 tail_l 16 bleed_w 2.5 bleed_l 10 bleed_ref_units 10
    bypass_side 44.626 out build/gds}]
foreach key {tail_w tail_l bleed_w bleed_l bleed_ref_units bypass_side} {
    set $key [dict get $p $key]
}

# Stacked vias centred on (x, y), every metal padded 0.16 um past its cut
proc via {cuts x y} {
    set layers {via1 {m1 m2 0.13} via2 {m2 m3 0.14} via3 {m3 m4 0.16}}
    foreach cut $cuts {
        lassign [dict get $layers $cut] lower upper half
        set pad [expr {$half + 0.16}]
        foreach metal [list $lower $upper] {
            ristep::rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
    }
    foreach cut $cuts {
        set half [lindex [dict get $layers $cut] 2]
        ristep::rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Column and gate positions in the generator's layout, relative to the device origin
proc column {l index} {
    set x1 [expr {0.72 + $index * ($l + 0.29)}]
    return [list $x1 [expr {$x1 + 0.23}]]
}
proc strip_end {l fingers} {
    return [expr {1.0 + ($fingers - 1) * ($l + 0.29) + $l - 0.04}]
}

ristep::start bias

# MiMs along the bottom, XCBN (IBIAS over VSS) on the left, XCBP (VBP over VDD) on the right.
# The generator stops at 30 um unless its limits are lifted.
set cap_gap 1.5
lassign [ristep::device sky130::sky130_fd_pr__cap_mim_m3_1 xcbn 0 0 \
    w $bypass_side l $bypass_side wmax 0 lmax 0] cap_w cap_h
set cbp_x [expr {$cap_w + $cap_gap}]

# A second gencell call with the same sizes fails, so XCBP is another use of XCBN's cell
box values [ristep::um $cbp_x] 0 [ristep::um $cbp_x] 0
getcell [instance list celldef xcbn]
identify xcbp
move to [ristep::um $cbp_x] 0
select clear
set plate_top [expr {$bypass_side + 0.005}]
set mim_top [expr {$bypass_side + 0.2}]

# capm.11: metal3 other than a bottom plate keeps 1.34 um from the MiM
set bar_y1 [expr {$mim_top + 1.4}]
set via3_y [expr {$bar_y1 + 0.32}]

# bleed reference, one finger per unit
set p_y [expr {$bar_y1 + 1.2}]
lassign [ristep::device sky130::sky130_fd_pr__pfet_01v8 xp 0 $p_y \
    w $bleed_w l $bleed_l nf $bleed_ref_units guard 1 topc 1 botc 0 viagb 100] p_w p_h

# tail diode and mirror as the two fingers of one device around a shared source
set channel 1.6
set n_y [expr {$p_y + $p_h + $channel}]
lassign [ristep::device sky130::sky130_fd_pr__nfet_01v8 xn 0 $n_y \
    w $tail_w l $tail_l nf 2 guard 1 topc 1 botc 0 viagb 100] n_w n_h
set top [expr {$n_y + $n_h + 1.5}]
set width [expr {max($p_w, $cbp_x + $cap_w)}]

# pin bars on metal3, down from the top edge
set ibias_x [list 3.0 3.6]
set vbp_x [list [expr {$cbp_x + 2.0}] [expr {$cbp_x + 2.6}]]
set strip_cx [expr {$cbp_x + $cap_w - 0.26}]
set vdd_x [list [expr {$strip_cx - 0.6}] [expr {$strip_cx + 0.6}]]
set vss_x [list [expr {$width - 1.6}] [expr {$width - 0.4}]]
set vss_strap_cx [expr {$cap_w - 0.26}]
set n_gate_end [strip_end $tail_l 2]

if {[lindex $ibias_x 1] + 0.3 > $n_gate_end} {
    error "tail gate bar ends at $n_gate_end, short of the IBIAS pin"
}
if {$n_w + 1.0 > $vss_strap_cx - 0.3} {
    error "tail pair ([format %.2f $n_w] um) runs into the VSS strap at $vss_strap_cx"
}
if {[lindex $vdd_x 1] + 0.3 > $p_w} {
    error "bleed row ([format %.2f $p_w] um) ends before the VDD pin"
}
if {[lindex $vdd_x 1] + 0.5 > [lindex $vss_x 0]} {
    error "VDD and VSS pins closer than 0.5 um"
}

foreach {name bar y1 index} [list IBIAS $ibias_x $bar_y1 1 VBP $vbp_x $bar_y1 2 \
        VDD $vdd_x $bar_y1 3 VSS $vss_x $n_y 4] {
    lassign $bar x1 x2
    ristep::rect m3 $x1 $y1 $x2 $top
    ristep::pin $name m3 $x1 [expr {$top - 1.0}] $x2 $top $index
}

# bleed row: drains and gates on one bar, sources down to the ring
set p_bar_y1 [expr {$p_y + $p_h - 0.895}]
set p_bar_y2 [expr {$p_y + $p_h - 0.665}]
set p_col_y1 [expr {$p_y + 0.74}]
set p_col_y2 [expr {$p_col_y1 + $bleed_w}]
set p_bar_x2 [strip_end $bleed_l $bleed_ref_units]
for {set index 0} {$index <= $bleed_ref_units} {incr index} {
    lassign [column $bleed_l $index] x1 x2
    if {$index % 2 == 0} {
        ristep::rect m1 $x1 $p_col_y2 $x2 $p_bar_y2
        set p_bar_x2 [expr {max($p_bar_x2, $x2)}]
    } else {
        ristep::rect m1 $x1 [expr {$p_y + 0.38}] $x2 $p_col_y1
    }
}
ristep::rect m1 0.72 $p_bar_y1 $p_bar_x2 $p_bar_y2

# tail pair: diode drain up to the gate bar, source down to the ring
set n_bar_y1 [expr {$n_y + $n_h - 0.89}]
set n_bar_y2 [expr {$n_y + $n_h - 0.66}]
set n_col_y1 [expr {$n_y + 0.74}]
set n_col_y2 [expr {$n_col_y1 + $tail_w}]
lassign [column $tail_l 0] x1 x2
ristep::rect m1 $x1 $n_col_y2 $x2 $n_bar_y2
ristep::rect m1 $x1 $n_bar_y1 $n_gate_end $n_bar_y2
lassign [column $tail_l 1] x1 x2
ristep::rect m1 $x1 [expr {$n_y + 0.38}] $x2 $n_col_y1

# IBIAS: gate bar up through the ring to its pin, plate strap up from XCBN
set cx [expr {([lindex $ibias_x 0] + [lindex $ibias_x 1]) / 2.0}]
set via_y [expr {$n_y + $n_h + 0.6}]
ristep::rect m1 [expr {$cx - 0.2}] $n_bar_y1 [expr {$cx + 0.2}] $via_y
via {via1 via2} $cx $via_y
ristep::rect m4 [lindex $ibias_x 0] [expr {$plate_top - 0.5}] [lindex $ibias_x 1] [expr {$via3_y + 0.32}]
via via3 $cx $via3_y

# VBP: mirror drain and bleed gates on an m2 bus in the channel, plate strap up from XCBP
set bus_y [expr {$p_y + $p_h + 0.7}]
set cx [expr {([lindex $vbp_x 0] + [lindex $vbp_x 1]) / 2.0}]
lassign [column $tail_l 2] x1 x2
set drain_cx [expr {($x1 + $x2) / 2.0}]
set drain_y [expr {$n_col_y1 + 0.35}]
via via1 $drain_cx $drain_y
ristep::rect m2 [expr {$drain_cx - 0.2}] [expr {$bus_y - 0.3}] [expr {$drain_cx + 0.2}] $drain_y
ristep::rect m2 [expr {$drain_cx - 0.2}] [expr {$bus_y - 0.3}] [expr {$cx + 0.3}] [expr {$bus_y + 0.3}]
ristep::rect m1 [expr {$cx - 0.2}] $p_bar_y1 [expr {$cx + 0.2}] $bus_y
via {via1 via2} $cx $bus_y
ristep::rect m4 [lindex $vbp_x 0] [expr {$plate_top - 0.5}] [lindex $vbp_x 1] [expr {$via3_y + 0.32}]
via via3 $cx $via3_y

# VDD: bleed ring from below, strap up from XCBP's bottom-plate strip
set cx $strip_cx
set via_y [expr {$p_y - 0.2}]
ristep::rect m1 [lindex $vdd_x 0] [expr {$p_y - 0.55}] [lindex $vdd_x 1] [expr {$p_y + 0.38}]
via {via1 via2} $cx $via_y
ristep::rect m4 [lindex $vdd_x 0] [expr {$cap_h - 0.5}] [lindex $vdd_x 1] [expr {$via3_y + 0.32}]
via via3 $cx $via3_y

# VSS: tail ring from its lower right corner to an m2 bus, strap up from XCBN's bottom-plate
# strip. Only the bottom side of the ring has vias, because the generator's corner vias clash
# when two sides have them.
set bus_y1 [expr {$n_y + 1.0}]
set bus_y2 [expr {$n_y + 2.2}]
set bus_cy [expr {($bus_y1 + $bus_y2) / 2.0}]
ristep::rect m1 [expr {$n_w - 0.6}] [expr {$n_y + 0.15}] [expr {$n_w + 0.6}] [expr {$n_y + 0.38}]
ristep::rect m1 $n_w [expr {$n_y + 0.15}] [expr {$n_w + 0.6}] $bus_y2
via via1 [expr {$n_w + 0.3}] $bus_cy
ristep::rect m2 $n_w $bus_y1 [lindex $vss_x 1] $bus_y2
via via2 [expr {([lindex $vss_x 0] + [lindex $vss_x 1]) / 2.0}] $bus_cy
ristep::rect m4 [expr {$vss_strap_cx - 0.24}] [expr {$cap_h - 0.5}] \
    [expr {$vss_strap_cx + 0.24}] [expr {$bus_cy + 0.32}]
via {via2 via3} $vss_strap_cx $bus_cy

ristep::finish bias [dict get $p out]/bias.gds [list 0 0 $width $top]
quit -noprompt
