# Preamplifier stages and bias blocks of the comparator, built from generated devices

namespace eval ristep {
    variable preamp_cells {}
}

# Stacked vias centred on (x, y). A metal3 between two cuts is padded to its minimum area.
proc ristep::preamp_via {cuts x y} {
    set table {
        via1 {0.13 m1 0.16 m2 0.16}
        via2 {0.14 m2 0.185 m3 0.17}
        via3 {0.16 m3 0.19 m4 0.165}
    }
    set pads {}
    foreach cut $cuts {
        lassign [dict get $table $cut] half lower lower_pad upper upper_pad
        foreach {metal pad} [list $lower $lower_pad $upper $upper_pad] {
            if {![dict exists $pads $metal] || [dict get $pads $metal] < $pad} {
                dict set pads $metal $pad
            }
        }
    }
    if {[lsearch $cuts via2] >= 0 && [lsearch $cuts via3] >= 0} {
        dict set pads m3 0.25
    }
    dict for {metal pad} $pads {
        ristep::rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    foreach cut $cuts {
        set half [lindex [dict get $table $cut] 0]
        ristep::rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc ristep::preamp_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Wires by centre line and width
proc ristep::preamp_hbar {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    ristep::rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc ristep::preamp_vbar {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    ristep::rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# generator geometry relative to the device body
proc ristep::preamp_gpc {model} {
    return [expr {[string match p* $model] ? 0.32 : 0.275}]
}

proc ristep::preamp_overhang {model contact} {
    return [expr {$contact ? [ristep::preamp_gpc $model] + 0.165 : 0.13}]
}

proc ristep::preamp_half {l fingers} {
    return [expr {$fingers * ($l + 0.29) / 2.0 + 0.145}]
}

proc ristep::preamp_column {cx l fingers k} {
    return [expr {$cx + ($k - $fingers / 2.0) * ($l + 0.29)}]
}

proc ristep::preamp_gate {cx l fingers k} {
    return [expr {$cx + ($k + 0.5 - $fingers / 2.0) * ($l + 0.29)}]
}

# Places a generated MOSFET with its body centred on (cx, cy) and returns its geometry.
# Equal devices share one generated cell, because the generator refuses a second call
# with the same sizes.
proc ristep::preamp_fet {name model w l fingers cx cy {top 1} {bottom 1}} {
    variable preamp_cells
    set key [list $model $w $l $fingers $top $bottom]
    if {![dict exists $preamp_cells $key]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $fingers guard 0 \
            topc $top botc $bottom
        dict set preamp_cells $key [instance list celldef $name]
        select cell $name
        delete
    }
    # The generator centres its bounding box, which leaves the body off centre when one
    # row of gate contacts is missing.
    set shift [ristep::preamp_grid [expr {([ristep::preamp_overhang $model $bottom] - [ristep::preamp_overhang $model $top]) / 2.0}]]
    set cx [ristep::preamp_grid $cx]
    set cy [expr {[ristep::preamp_grid [expr {$cy - $shift}]] + $shift}]
    box values 0 0 0 0
    getcell [dict get $preamp_cells $key] child 0 0 parent [ristep::um $cx] [ristep::um [expr {$cy - $shift}]]
    identify $name
    select clear

    set gpc [ristep::preamp_gpc $model]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [ristep::preamp_column $cx $l $fingers $k]
    }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [ristep::preamp_gate $cx $l $fingers $k]
    }
    return [dict create cx $cx cy $cy w $w l $l model $model \
        half [ristep::preamp_half $l $fingers] columns $columns gates $gates \
        y1 [expr {$cy - $w / 2.0}] y2 [expr {$cy + $w / 2.0}] \
        pad_top [expr {$cy + $w / 2.0 + $gpc}] pad_bottom [expr {$cy - $w / 2.0 - $gpc}] \
        pad_half [expr {max($l / 2.0 - 0.02, 0.145)}]]
}

# Diffusion column k on metal1 up or down to a track at y, with its via
proc ristep::preamp_column_to {device k y} {
    set x [lindex [dict get $device columns] $k]
    set y1 [dict get $device y1]
    set y2 [dict get $device y2]
    ristep::rect m1 [expr {$x - 0.115}] [expr {min($y, $y1)}] [expr {$x + 0.115}] [expr {max($y, $y2)}]
    ristep::preamp_via via1 $x $y
}

# Gate contact k (top or bottom) on metal1 to a track at y, with its via
proc ristep::preamp_gate_to {device k side y} {
    set x [lindex [dict get $device gates] $k]
    set pad [dict get $device pad_$side]
    ristep::rect m1 [expr {$x - 0.115}] [expr {min($y, $pad)}] [expr {$x + 0.115}] [expr {max($y, $pad)}]
    ristep::preamp_via via1 $x $y
}

# Substrate or well tie: tap and local interconnect over the body, contacts over the inner box
proc ristep::preamp_tie {kind body inner} {
    if {$kind eq "p"} {
        set diff psd
        set contact psc
    } else {
        set diff nsd
        set contact nsc
    }
    ristep::rect $diff {*}$body
    ristep::rect li {*}$body
    ristep::rect $contact {*}$inner
    ristep::rect mcon {*}$inner
}

# Tie along a vertical centre line, with its metal1
proc ristep::preamp_tap {kind x y1 y2} {
    set x1 [expr {$x - 0.085}]
    set x2 [expr {$x + 0.085}]
    ristep::preamp_tie $kind [list $x1 $y1 $x2 $y2] [list $x1 [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]]
    ristep::rect m1 [expr {$x - 0.115}] [expr {$y1 + 0.24}] [expr {$x + 0.115}] [expr {$y2 - 0.24}]
}

# Horizontal tie, for the rail along the bottom edge
proc ristep::preamp_tap_h {kind x1 x2 y} {
    set y1 [expr {$y - 0.085}]
    set y2 [expr {$y + 0.085}]
    ristep::preamp_tie $kind [list $x1 $y1 $x2 $y2] [list [expr {$x1 + 0.3}] $y1 [expr {$x2 - 0.3}] $y2]
}

# MiM capacitor centred on (cx, cy); flipped puts its bottom-plate contact strip on the left.
# Returns the plate geometry.
proc ristep::preamp_mim {name side cx cy flipped} {
    variable preamp_cells
    set key [list mim $side]
    if {![dict exists $preamp_cells $key]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
        dict set preamp_cells $key [instance list celldef $name]
        select cell $name
        delete
    }
    set cx [ristep::preamp_grid $cx]
    set cy [ristep::preamp_grid $cy]
    box values 0 0 0 0
    set orient [expr {$flipped ? "h" : "0"}]
    getcell [dict get $preamp_cells $key] $orient child 0 0 parent [ristep::um $cx] [ristep::um $cy]
    identify $name
    select clear

    # the generator draws the side to 0.01 um
    set half [expr {round($side * 100.0) / 200.0}]
    set sign [expr {$flipped ? -1 : 1}]
    # capm sits 0.2 um inside the bottom plate on three sides, 1.66 um on the strip side
    set capm_a [expr {$cx - $sign * ($half + 0.73)}]
    set capm_b [expr {$cx + $sign * ($half - 0.73)}]
    set strip_a [expr {$cx + $sign * ($half + 0.43)}]
    set strip_b [expr {$cx + $sign * ($half + 0.91)}]
    return [dict create cx $cx cy $cy \
        m3 [list [expr {$cx - $half - 0.93}] [expr {$cy - $half - 0.2}] [expr {$cx + $half + 0.93}] [expr {$cy + $half + 0.2}]] \
        capm [list [expr {min($capm_a, $capm_b)}] [expr {$cy - $half}] [expr {max($capm_a, $capm_b)}] [expr {$cy + $half}]] \
        plate [list [expr {min($capm_a, $capm_b) + 0.195}] [expr {$cy - $half + 0.195}] \
            [expr {max($capm_a, $capm_b) - 0.195}] [expr {$cy + $half - 0.195}]] \
        strip [list [expr {min($strip_a, $strip_b)}] [expr {$cy - $half - 0.14}] \
            [expr {max($strip_a, $strip_b)}] [expr {$cy + $half + 0.14}]]]
}

# Records where a track needs to reach, so it can be drawn once from end to end
proc ristep::preamp_reach_track {tracks_var name x} {
    upvar $tracks_var reach
    dict lappend reach $name $x
}

# Horizontal plan of a stage, as distances from its axis
proc ristep::preamp_plan {s} {
    foreach key {pair_w pair_l load_w load_l fb_nmodel fb_nw fb_nl fb_pmodel fb_pw fb_pl} {
        set $key [dict get $s $key]
    }
    # Switch row from the axis outwards for the left half: name, model, w, l, gate, and the
    # nets of the inner and outer column. The right half mirrors it with left and right
    # exchanged. eq_n is split in two halves, one per side, so the row stays symmetric.
    set rows [list \
        [list eq_p pfet_01v8_lvt 1.0 0.35 eqb] \
        [list fb_p $fb_pmodel $fb_pw $fb_pl fbb out gate] \
        [list bto_p pfet_01v8 2.0 0.15 eq out bleed] \
        [list ntap] [list well] \
        [list eq_n nfet_01v8_lvt 0.5 0.15 eq other out] \
        [list fb_n $fb_nmodel $fb_nw $fb_nl fb gate out] \
        [list bto_n nfet_01v8 1.0 0.15 eqb out bleed] \
        [list baside nfet_01v8 0.42 0.15 eq bleed vss] \
        [list ptap] \
        [list load nfet_01v8 $load_w $load_l vdd out vdd]]

    # x positions from the axis
    set x 0.0
    set places {}
    set previous device
    foreach row $rows {
        set name [lindex $row 0]
        switch -- $name {
            ntap - ptap {
                set x [expr {$x + 0.385}]
                dict set places $name $x
                set x [expr {$x + 0.085}]
                set previous tap
            }
            well {
                # n-well 0.18 um past its tie, then 0.34 um to n-diffusion
                set x [expr {$x + 0.18 + 0.34}]
                set previous edge
            }
            eq_p {
                dict set places $name 0.0
                set x [ristep::preamp_half [lindex $row 3] 1]
            }
            default {
                set half [ristep::preamp_half [lindex $row 3] 1]
                if {$previous eq "device"} {
                    set x [expr {$x + 0.4}]
                } elseif {$previous eq "tap"} {
                    set x [expr {$x + 0.3}]
                }
                dict set places $name [expr {$x + $half}]
                set x [expr {$x + 2 * $half}]
                set previous device
            }
        }
    }
    set switch_edge [expr {$x + 0.385}]

    # pair row: ABBA with a dummy at each end
    set segment_w [expr {$pair_w / 2.0}]
    set pair_half [ristep::preamp_half $pair_l 4]
    set dummy_half [ristep::preamp_half $pair_l 1]
    set dummy_x [expr {$pair_half + 0.4 + $dummy_half}]
    set tap_x [expr {max($switch_edge, $dummy_x + $dummy_half + 0.385)}]
    set over [expr {min(1.0, $segment_w / 2.0 - 0.3)}]
    if {$over < 0.5} {
        error "pair segments of [format %.2f $segment_w] um leave no room for three tracks"
    }

    set out_x [expr {$tap_x + 0.9}]
    return [dict create rows $rows places $places tap_x $tap_x out_x $out_x segment_w $segment_w \
        pair_half $pair_half dummy_half $dummy_half dummy_x $dummy_x over $over]
}

# Top of the switch row's bodies, the six tracks above it and the pair's pad level
proc ristep::preamp_levels {pad_y rows} {
    set body_top 0.0
    foreach row $rows {
        lassign $row name model w
        if {[llength $row] > 2} {
            set body_top [expr {max($body_top, $pad_y + [ristep::preamp_gpc $model] + $w)}]
        }
    }
    set row_y {}
    set y [expr {$body_top + 0.58}]
    # A VSS shield runs between the right bleed track and the gate track, so each gate sees
    # the same neighbour over both halves and neither couples to one bleed node alone.
    foreach net {bleed_l out_l out_r bleed_r shield gate} {
        dict set row_y $net $y
        set y [expr {$y + 0.5}]
    }
    return [dict create body_top $body_top rows $row_y pair_pad [expr {$y + 0.1}]]
}

# Row bottoms of the equalising loads, the centre heights of their source bars and the spans
# of their VDD bars. Even rows have their gate contacts on top and odd rows at the bottom,
# so rows 0 and 1 share a VDD bar, rows 1 and 2 a source bar, and so on; row 0 has its
# source bar under it, at the pad level.
proc ristep::preamp_eload_levels {count w pad_y} {
    set y1 [expr {$pad_y + 0.275}]
    set rows {}
    set sources [list $pad_y]
    set supplies {}
    for {set row 0} {$row < $count} {incr row} {
        lappend rows $y1
        set y2 [expr {$y1 + $w}]
        if {$row % 2 == 0} {
            # npc keeps 0.27 um between the two rows' gate contacts
            set next [expr {$y2 + 1.2}]
            if {$row + 1 < $count} {
                lappend supplies [list [expr {$y2 + 0.16}] [expr {$next - 0.16}]]
            } else {
                lappend supplies [list [expr {$y2 + 0.16}] [expr {$y2 + 0.39}]]
            }
            set top [expr {$y2 + 0.46}]
        } else {
            set next [expr {$y2 + 0.55}]
            lappend sources [expr {$y2 + 0.275}]
            set top [expr {$y2 + 0.39}]
        }
        set y1 $next
    }
    return [dict create rows $rows sources $sources supplies $supplies top $top]
}

# Equalising loads of one half, as distances from the stage's axis: a low-threshold
# transmission gate (the switch) in its own well just past the pair's tie, its gates on the
# bundle like the equaliser's, then rows of unit load fingers with their source columns at
# the switch's end, a VDD vertical and a substrate tie. The rows take the fewest fingers that
# keep them below the pair, so the sources stay clear of the gate tracks and the capacitors.
proc ristep::preamp_eload_plan {s plan} {
    foreach key {pad_y load_w load_l eload_units} {
        set $key [dict get $s $key]
    }
    if {![string is integer -strict $eload_units] || $eload_units < 1} {
        error "equalising loads must be a whole number of fingers, not '$eload_units'"
    }

    # switch: the well's tie and the PMOS, then the NMOS past the well's edge
    set p_half [ristep::preamp_half 0.35 1]
    set n_half [ristep::preamp_half 0.15 1]
    set well_in [expr {[dict get $plan tap_x] + 0.085 + 0.34}]
    set ntap [expr {$well_in + 0.265}]
    set eon_p [expr {$ntap + 0.385 + $p_half}]
    set well_out [expr {$eon_p + $p_half + 0.18}]
    set eon_n [expr {$well_out + 0.34 + $n_half}]

    # rows
    set top [expr {[dict get [ristep::preamp_levels $pad_y [dict get $plan rows]] pair_pad] - 0.1}]
    for {set fingers 1} {$fingers <= $eload_units} {incr fingers} {
        set count [expr {($eload_units + $fingers - 1) / $fingers}]
        set levels [ristep::preamp_eload_levels $count $load_w $pad_y]
        if {[dict get $levels top] <= $top} {
            break
        }
    }
    if {[dict get $levels top] > $top} {
        error "equalising loads of $load_w um do not fit below the pair at $top um"
    }
    set rows {}
    for {set left $eload_units} {$left > 0} {incr left -$fingers} {
        lappend rows [expr {min($fingers, $left)}]
    }

    # source vertical, first column, last column, VDD vertical and tie
    set es_x [expr {$eon_n + 0.7}]
    set first [expr {$es_x + 0.5}]
    set last [expr {$first + $fingers * ($load_l + 0.29)}]
    set vdd_x [expr {$last + 0.45}]
    set tie [expr {$vdd_x + 0.45}]
    return [dict create well_in $well_in ntap $ntap eon_p $eon_p well_out $well_out eon_n $eon_n \
        es_x $es_x first $first vdd_x $vdd_x tie $tie outer [expr {$tie + 0.115}] \
        rows $rows levels $levels link_y [expr {$pad_y + 1.62}]]
}

# Rows, bars, verticals, tie and the switch's well of one half's equalising loads. Source
# columns drop or rise on metal1 to their source bars and VDD columns to the VDD bars over
# the gate contacts, so only the link from the switch's PMOS crosses on metal2.
proc ristep::preamp_eload_block {prefix s eloads axis half switch_p switch_n} {
    foreach key {pad_y load_w load_l vss_y tracks} {
        set $key [dict get $s $key]
    }
    set sign [expr {$half eq "l" ? -1 : 1}]
    set pitch [expr {$load_l + 0.29}]
    set levels [dict get $eloads levels]
    set sources [dict get $levels sources]
    set supplies [dict get $levels supplies]
    set xs {}
    foreach key {well_in ntap well_out es_x first vdd_x tie} {
        dict set xs $key [expr {$axis + $sign * [dict get $eloads $key]}]
    }

    # the switch's well and tie
    set x1 [dict get $xs well_in]
    set x2 [dict get $xs well_out]
    ristep::rect nwell [expr {min($x1, $x2)}] [expr {$pad_y - 0.2}] [expr {max($x1, $x2)}] [expr {$pad_y + 1.65}]
    set x [dict get $xs ntap]
    ristep::preamp_tap n $x [expr {$pad_y + 0.1}] [expr {$pad_y + 1.32}]
    ristep::rect m1 [expr {$x - 0.115}] [dict get $tracks vdd] [expr {$x + 0.115}] [expr {$pad_y + 0.34}]
    ristep::preamp_via via1 $x [dict get $tracks vdd]

    # the switch's sources onto the source vertical
    set link_y [dict get $eloads link_y]
    set es_x [dict get $xs es_x]
    set outer [expr {$half eq "l" ? 0 : 1}]
    foreach device [list $switch_p $switch_n] {
        ristep::preamp_column_to $device $outer $link_y
    }
    ristep::preamp_via via1 $es_x $link_y
    ristep::preamp_hbar m2 [expr {[lindex [dict get $switch_p columns] $outer] - $sign * 0.16}] \
        [expr {$es_x + $sign * 0.16}] $link_y 0.26

    # rows, each aligned on its source column next to the vertical
    set first [dict get $xs first]
    set reach_es [dict create]
    set index 0
    foreach count [dict get $eloads rows] bottom [dict get $levels rows] {
        set cy [expr {$bottom + $load_w / 2.0}]
        set contacts_top [expr {$index % 2 == 0}]
        set cx [expr {$first + $sign * $count * $pitch / 2.0}]
        set device [ristep::preamp_fet ${prefix}_eload_${half}$index nfet_01v8 $load_w $load_l $count \
            $cx $cy $contacts_top [expr {!$contacts_top}]]
        set source_y [lindex $sources [expr {($index + 1) / 2}]]
        set supply [lindex $supplies [expr {$index / 2}]]
        set supply_y [expr {$contacts_top ? [lindex $supply 0] + 0.05 : [lindex $supply 1] - 0.05}]
        set y1 [dict get $device y1]
        set y2 [dict get $device y2]
        set k 0
        foreach x [dict get $device columns] {
            set from_first [expr {$half eq "l" ? $count - $k : $k}]
            if {$from_first % 2 == 0} {
                ristep::preamp_vbar m1 $x [expr {$contacts_top ? $y1 : $y2}] $source_y 0.23
                dict lappend reach_es $source_y $x
            } else {
                ristep::preamp_vbar m1 $x [expr {$contacts_top ? $y2 : $y1}] $supply_y 0.23
            }
            incr k
        }
        incr index
    }

    # source bars from the vertical to the farthest source column
    foreach y $sources {
        if {![dict exists $reach_es $y]} {
            continue
        }
        set columns [dict get $reach_es $y]
        set far [expr {$half eq "l" ? [tcl::mathfunc::min {*}$columns] : [tcl::mathfunc::max {*}$columns]}]
        ristep::preamp_hbar m1 [expr {$es_x - $sign * 0.115}] [expr {$far + $sign * 0.115}] $y 0.23
    }
    ristep::preamp_vbar m1 $es_x [expr {min([lindex $sources 0], $link_y) - 0.115}] \
        [expr {max([lindex $sources end], $link_y) + 0.115}] 0.23

    # VDD bars over the gate contacts, from the first gate contact to the VDD vertical
    set vdd_x [dict get $xs vdd_x]
    set inner [expr {$first + $sign * ($pitch / 2.0 - max($load_l / 2.0 - 0.02, 0.145))}]
    foreach supply $supplies {
        lassign $supply y1 y2
        ristep::rect m1 [expr {min($inner, $vdd_x - 0.115)}] $y1 [expr {max($inner, $vdd_x + 0.115)}] $y2
    }
    set vdd_y [dict get $tracks vdd]
    ristep::preamp_vbar m1 $vdd_x $vdd_y [lindex [lindex $supplies end] 1] 0.23
    ristep::preamp_via via1 $vdd_x $vdd_y

    # substrate tie
    set x [dict get $xs tie]
    ristep::preamp_tap p $x [expr {$pad_y - 0.3}] [dict get $levels top]
    ristep::rect m1 [expr {$x - 0.115}] $vss_y [expr {$x + 0.115}] [expr {$pad_y - 0.06}]
}

# One stage, mirrored about x = axis. From the bottom: switches and loads, five tracks, the
# common-centroid pair, then the coupling capacitors side by side. The equalising loads stand
# beside the switch row and the tracks, one block a side.
proc ristep::preamp_stage {prefix s} {
    foreach key {axis pad_y pair_w pair_l load_w load_l fb_nmodel fb_nw fb_nl fb_pmodel fb_pw fb_pl
            side cap_gap tracks vss_y bleed_x tail_x exit_y} {
        set $key [dict get $s $key]
    }

    set plan [ristep::preamp_plan $s]
    foreach key {rows places tap_x out_x segment_w pair_half dummy_half dummy_x over} {
        set $key [dict get $plan $key]
    }

    # gate verticals drop from under the top plates, beside the outputs where the plate
    # reaches that far
    set side [expr {round($side * 100.0) / 100.0}]
    set axis [ristep::preamp_grid $axis]
    set m3_half [expr {$side / 2.0 + 0.93}]
    set cap_dx [expr {$m3_half + $cap_gap / 2.0}]
    set plate_in [expr {$cap_dx - $side / 2.0 + 0.925}]
    set plate_out [expr {$cap_dx + $side / 2.0 + 0.535}]
    set gate_x [expr {min($out_x + 1.0, $plate_out - 0.6)}]
    if {$gate_x < $plate_in + 0.6 || abs($gate_x - $out_x) < 1.0} {
        error "no place for the gate drop under a [format %.2f $side] um plate beside the output at $out_x um"
    }

    # levels
    set levels [ristep::preamp_levels $pad_y $rows]
    set body_top [dict get $levels body_top]
    set row_y [dict get $levels rows]
    set pair_pad [dict get $levels pair_pad]
    set pair_cy [expr {$pair_pad + 0.275 + $segment_w / 2.0}]
    set pair_top [expr {$pair_cy + $segment_w / 2.0 + 0.275}]
    set landing_y [expr {$pair_top + 0.67}]
    # capm.11: metal3 keeps 1.34 um from the MiM
    set capm_y1 [expr {$landing_y + 0.25 + 1.35}]
    set cap_cy [expr {$capm_y1 + $side / 2.0}]

    # switch devices, both halves
    set devices {}
    foreach row $rows {
        if {[llength $row] < 5} {
            continue
        }
        lassign $row name model w l gate inner outer
        set cy [expr {$pad_y + [ristep::preamp_gpc $model] + $w / 2.0}]
        if {$name eq "eq_p"} {
            dict set devices eq_p [list [ristep::preamp_fet ${prefix}_eq_p $model $w $l 1 $axis $cy 0 1] \
                $gate out_l out_r]
            continue
        }
        set dx [dict get $places $name]
        foreach half {l r} sign {-1 1} {
            set device [ristep::preamp_fet ${prefix}_${name}_$half $model $w $l 1 \
                [expr {$axis + $sign * $dx}] $cy 0 1]
            if {$half eq "l"} {
                dict set devices ${name}_l [list $device $gate $outer $inner]
            } else {
                dict set devices ${name}_r [list $device $gate $inner $outer]
            }
        }
    }

    # equalising loads' switches, one a side past the pair's tie
    set eloads [ristep::preamp_eload_plan $s $plan]
    foreach half {l r} sign {-1 1} {
        foreach {name model l gate} {eon_p pfet_01v8_lvt 0.35 eqb eon_n nfet_01v8_lvt 0.15 eq} {
            set cy [expr {$pad_y + [ristep::preamp_gpc $model] + 0.5}]
            set device [ristep::preamp_fet ${prefix}_${name}_$half $model 1.0 $l 1 \
                [expr {$axis + $sign * [dict get $eloads $name]}] $cy 0 1]
            set nets [expr {$half eq "l" ? {es out} : {out es}}]
            dict set devices ${name}_$half [list $device $gate {*}$nets]
        }
    }

    # columns up to their tracks, gates down to the control tracks
    set reach {}
    dict for {key entry} $devices {
        lassign $entry device gate left right
        set half [string index $key end]
        set other [expr {$half eq "l" ? "r" : "l"}]
        set column 0
        foreach net [list $left $right] {
            switch -- $net {
                out { set track out_$half }
                other { set track out_$other }
                bleed { set track bleed_$half }
                gate { set track gate_$half }
                default { set track $net }
            }
            set track_name [expr {[string match gate_* $track] ? "gate" : $track}]
            if {[dict exists $row_y $track_name]} {
                ristep::preamp_column_to $device $column [dict get $row_y $track_name]
                ristep::preamp_reach_track reach $track [lindex [dict get $device columns] $column]
            }
            incr column
        }
        ristep::preamp_gate_to $device 0 bottom [dict get $tracks $gate]
    }

    # loads: the drain column joins the gate contact, which drops to VDD
    foreach half {l r} k {0 1} {
        set device [lindex [dict get $devices load_$half] 0]
        set cx [lindex [dict get $device columns] $k]
        set pad [dict get $device pad_bottom]
        set g [lindex [dict get $device gates] 0]
        ristep::rect m1 [expr {$cx - 0.115}] [expr {$pad - 0.115}] [expr {$cx + 0.115}] [dict get $device y1]
        ristep::rect m1 [expr {min($cx, $g)}] [expr {$pad - 0.115}] [expr {max($cx, $g)}] [expr {$pad + 0.115}]
    }

    # the aside devices' sources join the tie beside them
    foreach half {l r} k {0 1} sign {-1 1} {
        set device [lindex [dict get $devices baside_$half] 0]
        set cx [lindex [dict get $device columns] $k]
        set tap [expr {$axis + $sign * [dict get $places ptap]}]
        set y1 [dict get $device y1]
        ristep::rect m1 [expr {min($cx, $tap)}] $y1 [expr {max($cx, $tap)}] [expr {$y1 + 0.3}]
    }

    # equalising loads
    foreach half {l r} {
        ristep::preamp_eload_block $prefix $s $eloads $axis $half \
            [lindex [dict get $devices eon_p_$half] 0] [lindex [dict get $devices eon_n_$half] 0]
    }

    # well and ties of the switch row
    set row_y1 [expr {$pad_y - 0.3}]
    set well_x [expr {[dict get $places ntap] + 0.085 + 0.18}]
    ristep::rect nwell [expr {$axis - $well_x}] [expr {$pad_y - 0.2}] [expr {$axis + $well_x}] [expr {$body_top + 0.2}]
    foreach sign {-1 1} {
        set x [expr {$axis + $sign * [dict get $places ntap]}]
        ristep::preamp_tap n $x [expr {$pad_y + 0.1}] $body_top
        ristep::rect m1 [expr {$x - 0.115}] [dict get $tracks vdd] [expr {$x + 0.115}] [expr {$pad_y + 0.34}]
        ristep::preamp_via via1 $x [dict get $tracks vdd]
        set x [expr {$axis + $sign * [dict get $places ptap]}]
        ristep::preamp_tap p $x $row_y1 $body_top
        ristep::rect m1 [expr {$x - 0.115}] $vss_y [expr {$x + 0.115}] [expr {$row_y1 + 0.24}]
    }

    # pair and dummies
    set pair [ristep::preamp_fet ${prefix}_pair nfet_01v8 $segment_w $pair_l 4 $axis $pair_cy]
    set columns [dict get $pair columns]
    set gates [dict get $pair gates]
    foreach k {0 1 2 3 4} track {out_l tail out_r tail out_l} offset [list $over 0 -$over 0 $over] {
        set y [expr {$pair_cy + $offset}]
        ristep::preamp_via via1 [lindex $columns $k] $y
        ristep::preamp_reach_track reach pair_$track [lindex $columns $k]
        dict set row_y pair_$track $y
    }
    foreach k {0 3} {
        ristep::preamp_via via1 [lindex $gates $k] [dict get $pair pad_bottom]
    }
    foreach k {1 2} {
        ristep::preamp_via via1 [lindex $gates $k] [dict get $pair pad_top]
    }
    foreach sign {-1 1} name {l r} {
        set cx [expr {$axis + $sign * $dummy_x}]
        set dummy [ristep::preamp_fet ${prefix}_dummy_$name nfet_01v8 $segment_w $pair_l 1 $cx $pair_cy]
        set tap [expr {$axis + $sign * $tap_x}]
        set inner [expr {$cx - $sign * ($pair_l / 2.0 + 0.145 + 0.115)}]
        ristep::rect m1 [expr {min($inner, $tap)}] [expr {[dict get $dummy pad_bottom] - 0.115}] \
            [expr {max($inner, $tap)}] [expr {[dict get $dummy pad_top] + 0.115}]
        ristep::preamp_tap p $tap $row_y1 [expr {$pair_top + 0.2}]
        ristep::rect m1 [expr {$tap - 0.115}] $vss_y [expr {$tap + 0.115}] [expr {$row_y1 + 0.24}]
        ristep::preamp_via via1 $tap [dict get $row_y shield]
    }
    # the shield spans both gate drops and both dummy ties, on which it lands
    set shield_x [expr {max($gate_x, $tap_x) + 0.3}]
    ristep::preamp_hbar m2 [expr {$axis - $shield_x}] [expr {$axis + $shield_x}] [dict get $row_y shield] 0.26

    # gate and output verticals on metal3, one pair per side
    set gate_l [expr {$axis - $gate_x}]
    set gate_r [expr {$axis + $gate_x}]
    set out_l [expr {$axis - $out_x}]
    set out_r [expr {$axis + $out_x}]
    ristep::preamp_reach_track reach gate_l $gate_l
    ristep::preamp_reach_track reach gate_r $gate_r
    ristep::preamp_reach_track reach out_l $out_l
    ristep::preamp_reach_track reach out_r $out_r
    ristep::preamp_reach_track reach pair_out_l $out_l
    ristep::preamp_reach_track reach pair_out_r $out_r
    ristep::preamp_reach_track reach bleed_l [dict get $bleed_x l]
    ristep::preamp_reach_track reach bleed_r [dict get $bleed_x r]
    ristep::preamp_reach_track reach pair_tail $tail_x
    # The pair's right output track and the tail track leave to the right, so each gets a
    # stub on the left that mirrors what it passes there.
    ristep::preamp_reach_track reach pair_out_r [expr {2.0 * $axis - [lindex $columns 4]}]
    ristep::preamp_reach_track reach pair_tail [expr {$axis - $gate_x - 0.3}]
    foreach {x pad_y_gate} [list $gate_l [dict get $pair pad_bottom] $gate_r [dict get $pair pad_top]] {
        ristep::preamp_vbar m3 $x [dict get $row_y gate] $landing_y 0.4
        ristep::preamp_via via2 $x [dict get $row_y gate]
        ristep::preamp_via via2 $x $pad_y_gate
        ristep::preamp_via via3 $x $landing_y
    }
    ristep::preamp_hbar m2 [expr {min([lindex $gates 3], $gate_l) - 0.16}] [expr {max([lindex $gates 3], $gate_l) + 0.16}] \
        [dict get $pair pad_bottom] 0.26
    # the upper bar reaches over gate 0 as well, to mirror the lower one
    ristep::preamp_hbar m2 [expr {min(2.0 * $axis - [lindex $gates 3], $gate_r) - 0.16}] [expr {max([lindex $gates 1], $gate_r) + 0.16}] \
        [dict get $pair pad_top] 0.26
    foreach {x half} [list $out_l l $out_r r] {
        set top [dict get $row_y pair_out_$half]
        set bottom [expr {min([dict get $row_y out_$half], [dict get $exit_y $half])}]
        ristep::preamp_vbar m3 $x $bottom $top 0.4
        ristep::preamp_via via2 $x $top
        ristep::preamp_via via2 $x [dict get $row_y out_$half]
        ristep::preamp_via via3 $x [dict get $exit_y $half]
    }

    # tracks end to end
    dict for {track xs} $reach {
        set name [expr {[string match gate_* $track] ? "gate" : $track}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        ristep::preamp_hbar m2 $x1 $x2 [dict get $row_y $name] 0.26
    }

    # coupling capacitors, bottom-plate strips facing each other
    set cap_l [ristep::preamp_mim ${prefix}_cap_l $side [expr {$axis - $cap_dx}] $cap_cy 0]
    set cap_r [ristep::preamp_mim ${prefix}_cap_r $side [expr {$axis + $cap_dx}] $cap_cy 1]
    foreach cap [list $cap_l $cap_r] x [list $gate_l $gate_r] {
        lassign [dict get $cap plate] x1 y1 x2 y2
        if {$x - 0.4 < $x1 || $x + 0.4 > $x2} {
            error "gate drop at $x um misses the top plate ($x1 to $x2 um)"
        }
        ristep::rect m4 [expr {$x - 0.4}] [expr {$landing_y - 0.165}] [expr {$x + 0.4}] [expr {$y1 + 0.5}]
    }

    return [dict create rows $row_y cap_l $cap_l cap_r $cap_r gate_l $gate_l gate_r $gate_r \
        out_l $out_l out_r $out_r landing_y $landing_y]
}

# Where a bias block at x0 takes the stage's nets on metal3, tail leftmost so the pair's
# tail track ends before any bleed track begins
proc ristep::preamp_bias_inputs {x0} {
    return [dict create tail [expr {$x0 + 0.5}] bleed_l [expr {$x0 + 1.5}] bleed_r [expr {$x0 + 2.5}]]
}

# Sides for the bleed drain columns, given as {fingers preferred} slots. A slot takes its
# preferred side unless the counts could then not come out exactly, so the search backs up.
# Dead ends are remembered by the slots left and the counts still needed, which keeps the
# search short when no assignment exists.
proc ristep::preamp_bleed_sides {slots need_l need_r} {
    variable preamp_dead_ends
    set preamp_dead_ends [dict create]
    return [ristep::preamp_bleed_sides_from $slots $need_l $need_r]
}

proc ristep::preamp_bleed_sides_from {slots need_l need_r} {
    variable preamp_dead_ends
    set key [list [llength $slots] $need_l $need_r]
    if {[dict exists $preamp_dead_ends $key]} {
        return {}
    }
    lassign [lindex $slots 0] count first
    set second [expr {$first eq "l" ? "r" : "l"}]
    foreach side [list $first $second] {
        set l [expr {$side eq "l" ? $need_l - $count : $need_l}]
        set r [expr {$side eq "r" ? $need_r - $count : $need_r}]
        if {$l < 0 || $r < 0} {
            continue
        }
        if {[llength $slots] == 1} {
            if {$l == 0 && $r == 0} {
                return [list $side]
            }
            continue
        }
        set rest [ristep::preamp_bleed_sides_from [lrange $slots 1 end] $l $r]
        if {[llength $rest] > 0} {
            return [linsert $rest 0 $side]
        }
    }
    dict set preamp_dead_ends $key 1
    return {}
}

# Rows of unit fingers for both bleed sources, at most `fingers` to a row and the last row
# short. Drains sit on the even columns and VDD on the odd ones, so a drain column serves
# one finger at a row end and two elsewhere. Sides alternate along a row and the rows go
# in ABBA order. Returns per row its finger count and the side of each drain column.
proc ristep::preamp_bleed_plan {units fingers} {
    set total [expr {2 * $units}]
    set slots {}
    set counts {}
    for {set row 0} {$row * $fingers < $total} {incr row} {
        set count [expr {min($fingers, $total - $row * $fingers)}]
        lappend counts $count
        set start [expr {(($row + 1) / 2) % 2 ? "r" : "l"}]
        set other [expr {$start eq "l" ? "r" : "l"}]
        for {set column 0} {$column <= $count} {incr column 2} {
            set shared [expr {$column == 0 || $column == $count ? 1 : 2}]
            lappend slots [list $shared [expr {($column / 2) % 2 ? $other : $start}]]
        }
    }
    set sides [ristep::preamp_bleed_sides $slots $units $units]
    if {[llength $sides] == 0} {
        return {}
    }
    set rows {}
    set index 0
    foreach count $counts {
        set drains [expr {$count / 2 + 1}]
        lappend rows [list $count [lrange $sides $index [expr {$index + $drains - 1}]]]
        incr index $drains
    }
    return $rows
}

# Row centres, VBP bars and n-tap strips above the well's lower edge, and the well's upper
# edge. Rows pair up around a bar between their gate contacts, the lower row with its
# contacts on top, and a strip runs under and over every pair. A last row on its own
# keeps its bar above it.
proc ristep::preamp_bleed_levels {count w y1} {
    set levels {}
    set strip [expr {$y1 + 0.265}]
    set strips [list $strip]
    for {set row 0} {$row < $count} {incr row} {
        if {$row % 2 == 0} {
            set y [expr {$strip + 0.355}]
            set cy [expr {$y + $w / 2.0}]
            set bar [expr {$y + $w + 0.32 + 0.3}]
            set top [expr {$bar + 0.615}]
        } else {
            set cy [expr {$bar + 0.3 + 0.32 + $w / 2.0}]
            set strip [expr {$cy + $w / 2.0 + 0.355}]
            lappend strips $strip
            set top [expr {$strip + 0.265}]
        }
        lappend levels [dict create cy $cy bar $bar]
    }
    return [list $levels $strips $top]
}

# Bias block of one stage: the tail fingers over the bundle, and above them the bleed
# fingers of both sides interleaved in rows in one n-well. Every finger has exactly the
# size of a reference unit in the bias block, because the models do not scale a finger's
# current with its width (an 11.25 um finger carries 2.5 units, not 4.5).
proc ristep::preamp_bias {prefix b} {
    foreach key {x0 pad_y tail_w tail_l tail_units bleed_w bleed_l bleed_units top tracks vss_y
            stage_rows tail_y shield} {
        set $key [dict get $b $key]
    }
    foreach key {tail_units bleed_units} {
        set value [set $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "$prefix $key must be a whole number of fingers, not '$value'"
        }
    }
    set inputs [ristep::preamp_bias_inputs $x0]
    set bleed_lx [dict get $inputs bleed_l]
    set bleed_rx [dict get $inputs bleed_r]
    set tail_x [dict get $inputs tail]

    # bleed rows: the fewest fingers to a row that still fit under the top
    set tail_cy [expr {$pad_y + 0.275 + $tail_w / 2.0}]
    set tail_top [expr {$tail_cy + $tail_w / 2.0}]
    set well_y1 [expr {$tail_top + 0.36}]
    set plan {}
    for {set fingers 1} {$fingers <= 2 * $bleed_units} {incr fingers} {
        set rows [ristep::preamp_bleed_plan $bleed_units $fingers]
        if {[llength $rows] == 0} {
            continue
        }
        lassign [ristep::preamp_bleed_levels [llength $rows] $bleed_w $well_y1] levels strips well_y2
        if {$well_y2 <= $top} {
            set plan $rows
            break
        }
    }
    if {[llength $plan] == 0} {
        error "$prefix bleed sources of $bleed_units units a side do not fit below $top um"
    }
    set over [expr {min(2.0, $bleed_w / 2.0 - 0.5)}]
    if {$over < 0.5} {
        error "bleed fingers of $bleed_w um leave no room for three tracks"
    }

    set tail_half [ristep::preamp_half $tail_l $tail_units]
    set bleed_half [ristep::preamp_half $bleed_l $fingers]
    set body_half [expr {max($tail_half, $bleed_half + 0.265)}]
    set cx [ristep::preamp_grid [expr {$x0 + 3.47 + $body_half}]]
    set tap_l [expr {$cx - $tail_half - 0.385}]
    set tap_r [expr {$cx + $tail_half + 0.385}]
    set right [expr {$cx + $body_half + 0.77}]

    # tail: drains on the even columns, sources on the odd ones
    set tail [ristep::preamp_fet ${prefix}_tail nfet_01v8 $tail_w $tail_l $tail_units $cx $tail_cy 0 1]
    for {set k 0} {$k < $tail_units} {incr k} {
        ristep::preamp_gate_to $tail $k bottom [dict get $tracks vbn]
    }

    # The tail track runs left over the stage's bleed tracks to its vertical, so it takes
    # the first height in the body clear of them, and VSS the far end.
    set tail_over [expr {min(1.0, $tail_w / 2.0 - 0.3)}]
    set clear {}
    foreach y [list [expr {$tail_cy + $tail_over}] [expr {$tail_cy - $tail_over}] $tail_cy] {
        if {abs($y - [dict get $stage_rows bleed_l]) >= 0.5 && abs($y - [dict get $stage_rows bleed_r]) >= 0.5} {
            set clear $y
            break
        }
    }
    if {$clear eq ""} {
        error "the tail track finds no height clear of the stage's bleed tracks"
    }
    set tail_track $clear
    set vss_track [expr {$tail_track >= $tail_cy ? $tail_cy - $tail_over : $tail_cy + $tail_over}]
    set k 0
    foreach x [dict get $tail columns] {
        if {$k % 2 == 0} {
            ristep::preamp_via via1 $x $tail_track
            set tail_end $x
        } else {
            ristep::preamp_via via1 $x $vss_track
        }
        incr k
    }
    ristep::preamp_hbar m2 [expr {$tail_x - 0.16}] [expr {$tail_end + 0.16}] $tail_track 0.26
    ristep::preamp_hbar m2 [expr {$tap_l - 0.16}] [expr {$tap_r + 0.16}] $vss_track 0.26
    foreach x [list $tap_l $tap_r] {
        ristep::preamp_tap p $x [expr {$pad_y - 0.3}] [expr {$tail_top + 0.1}]
        ristep::rect m1 [expr {$x - 0.115}] $vss_y [expr {$x + 0.115}] [expr {$pad_y - 0.06}]
        ristep::preamp_via via1 $x $vss_track
    }

    # tail node from the stage's pair
    ristep::preamp_vbar m3 $tail_x $tail_track $tail_y 0.4
    ristep::preamp_via via2 $tail_x $tail_track
    ristep::preamp_via via2 $tail_x $tail_y

    # bleed well and its ties
    lassign [ristep::preamp_bleed_levels [llength $plan] $bleed_w $well_y1] levels strips well_y2
    set ntap_x [expr {$bleed_half + 0.385}]
    ristep::rect nwell [expr {$cx - $ntap_x - 0.265}] $well_y1 [expr {$cx + $ntap_x + 0.265}] $well_y2
    foreach x [list [expr {$cx - $ntap_x}] [expr {$cx + $ntap_x}]] {
        ristep::preamp_tap n $x [expr {$well_y1 + 0.2}] [expr {$well_y2 - 0.2}]
        ristep::preamp_vbar m1 $x [expr {[lindex $strips 0] - 0.115}] [expr {[lindex $strips end] + 0.115}] 0.23
    }
    # Wide rows leave their middle columns more than 15 um from the side ties (LU.3).
    foreach y $strips {
        ristep::preamp_tap_h n [expr {$cx - $ntap_x}] [expr {$cx + $ntap_x}] $y
        ristep::preamp_hbar m1 [expr {$cx - $ntap_x}] [expr {$cx + $ntap_x}] $y 0.23
    }

    # bleed rows, with tracks for the left drains, VDD and the right drains over each
    set heights [dict create l {} vdd {} r {}]
    set bars {}
    set index 0
    foreach row $plan level $levels {
        lassign $row count drains
        set cy [dict get $level cy]
        set lower [expr {$index % 2 == 0}]
        set device [ristep::preamp_fet ${prefix}_bleed$index pfet_01v8 $bleed_w $bleed_l $count \
            $cx $cy $lower [expr {!$lower}]]
        if {$lower} {
            set bar [dict get $level bar]
            set gates [dict get $device gates]
            set pad_half [dict get $device pad_half]
            ristep::rect m1 [expr {[lindex $gates 0] - $pad_half}] [expr {$bar - 0.415}] \
                [expr {[lindex $gates end] + $pad_half}] [expr {$bar + 0.415}]
            ristep::preamp_via {via1 via2} $cx $bar
            lappend bars $bar
        }
        set nets {}
        for {set column 0} {$column <= $count} {incr column} {
            lappend nets [expr {$column % 2 ? "vdd" : [lindex $drains [expr {$column / 2}]]}]
        }
        foreach net {l vdd r} offset [list -$over 0 $over] {
            set y [expr {$cy + $offset}]
            set xs {}
            foreach here $nets x [dict get $device columns] {
                if {$here eq $net} {
                    ristep::preamp_via via1 $x $y
                    lappend xs $x
                }
            }
            if {[llength $xs] == 0} {
                continue
            }
            dict lappend heights $net $y
            set far [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
            switch -- $net {
                l { ristep::preamp_hbar m2 [expr {$bleed_lx - 0.16}] $far $y 0.26 }
                r { ristep::preamp_hbar m2 [expr {$bleed_rx - 0.16}] $far $y 0.26 }
                vdd {
                    ristep::preamp_hbar m2 [expr {$cx - $ntap_x - 0.16}] [expr {$cx + $ntap_x + 0.16}] $y 0.26
                    ristep::preamp_via via1 [expr {$cx - $ntap_x}] $y
                    ristep::preamp_via via1 [expr {$cx + $ntap_x}] $y
                }
            }
        }
        incr index
    }

    # metal3 verticals: bleed nets from the stage's tracks, VBP and VDD from the bundle
    if {[dict get [lindex $levels 0] cy] - $over - 0.5 < [dict get $stage_rows bleed_r]} {
        error "the bleed rows sit too low for the stage's bleed tracks to pass under them"
    }
    foreach {x net} [list $bleed_lx l $bleed_rx r] {
        set y0 [dict get $stage_rows bleed_$net]
        set ys [dict get $heights $net]
        ristep::preamp_vbar m3 $x $y0 [tcl::mathfunc::max {*}$ys] 0.4
        foreach y [list $y0 {*}$ys] {
            ristep::preamp_via via2 $x $y
        }
    }
    ristep::preamp_vbar m3 $cx [dict get $tracks vbp] [tcl::mathfunc::max {*}$bars] 0.4
    ristep::preamp_via via2 $cx [dict get $tracks vbp]
    set vdd_x [expr {$cx + 3.0}]
    set ys [dict get $heights vdd]
    ristep::preamp_vbar m3 $vdd_x [dict get $tracks vdd] [tcl::mathfunc::max {*}$ys] 0.4
    foreach y [list [dict get $tracks vdd] {*}$ys] {
        ristep::preamp_via via2 $vdd_x $y
    }

    # With shield set, a VDD stripe on metal3 continues the tail vertical's line above the
    # tail row, between the stage's right capacitor and the bleed verticals, fed by the
    # first bleed row's VDD track above its foot.
    if {$shield} {
        set foot [expr {$tail_y + 0.8}]
        set feed {}
        foreach y [lsort -real $ys] {
            if {$y >= $foot + 0.2} {
                set feed $y
                break
            }
        }
        if {$feed eq ""} {
            error "$prefix has no bleed VDD track above $foot um to feed the shield stripe"
        }
        ristep::preamp_hbar m2 [expr {$tail_x - 0.16}] [expr {$cx - $ntap_x}] $feed 0.26
        ristep::preamp_via via2 $tail_x $feed
        ristep::preamp_vbar m3 $tail_x $foot $top 0.4
    }

    return [dict create right $right top $well_y2 fingers $fingers rows [llength $plan] cx $cx]
}
