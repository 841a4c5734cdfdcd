# Strobed latch of the comparator, built from generated devices

proc ristep::latch_width {fingers l} {
    return [expr {1.38 + $fingers * $l + ($fingers + 1) * 0.29}]
}

proc ristep::latch_height {type w} {
    return [expr {$w + ($type eq "n" ? 1.79 : 1.84)}]
}

# Places a guarded device with its gate contacts facing the routing channel, NMOS gates on
# top and PMOS gates below, and the guard ring's metal1 side on the rail. The gate contacts
# are drawn here, narrower than the generator's, so the diffusion columns can pass them on
# metal1. Fingers of one device share one gate bar.
proc ristep::latch_mos {type name x y w l {fingers 1}} {
    if {$type eq "n"} {
        set model nfet_01v8
        set options {topc 1 botc 0 viagb 100}
    } else {
        set model pfet_01v8
        set options {topc 0 botc 1 viagt 100}
    }
    lassign [ristep::device sky130::sky130_fd_pr__$model $name $x $y \
        w $w l $l nf $fingers guard 1 viagate 0 {*}$options] width height
    set expected_w [ristep::latch_width $fingers $l]
    set expected_h [ristep::latch_height $type $w]
    if {abs($width - $expected_w) > 0.003 || abs($height - $expected_h) > 0.003} {
        error "$name: generator drew $width x $height um, expected $expected_w x $expected_h"
    }

    set pitch [expr {$l + 0.29}]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x1 [expr {$x + 0.72 + $k * $pitch}]
        lappend columns [list $x1 [expr {$x1 + 0.23}]]
    }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [expr {$x + 0.98 + $k * $pitch + $l / 2.0}]
    }
    if {$type eq "n"} {
        set column_y [list [expr {$y + 0.74}] [expr {$y + 0.74 + $w}]]
        set gate_y [list [expr {$y + 0.93 + $w}] [expr {$y + 1.10 + $w}]]
    } else {
        set column_y [list [expr {$y + 1.1}] [expr {$y + 1.1 + $w}]]
        set gate_y [list [expr {$y + 0.695}] [expr {$y + 0.865}]]
    }

    # gate contacts and bar
    lassign $gate_y gy1 gy2
    foreach g $gates {
        ristep::rect mcon [expr {$g - 0.085}] $gy1 [expr {$g + 0.085}] $gy2
    }
    set g1 [lindex $gates 0]
    set g2 [lindex $gates end]
    if {$type eq "n" && $fingers > 1} {
        # The bar would come within 0.14 um of the inner column below it, so the wider
        # contact overlap goes to the sides.
        ristep::rect m1 [expr {$g1 - 0.145}] [expr {$gy1 - 0.03}] [expr {$g2 + 0.145}] [expr {$gy2 + 0.03}]
    } else {
        ristep::rect m1 [expr {$g1 - 0.115}] [expr {$gy1 - 0.06}] [expr {$g2 + 0.115}] [expr {$gy2 + 0.06}]
    }

    return [dict create type $type x $x y $y width $width height $height \
        columns $columns column_y $column_y gate [expr {($g1 + $g2) / 2.0}] \
        gate_y [expr {($gy1 + $gy2) / 2.0}]]
}

proc ristep::latch_column {device k} {
    return [lindex [dict get $device columns] $k]
}

proc ristep::latch_column_x {device k} {
    lassign [ristep::latch_column $device $k] x1 x2
    return [expr {($x1 + $x2) / 2.0}]
}

# Extends a diffusion column on metal1 to height y
proc ristep::latch_column_to {device k y} {
    lassign [ristep::latch_column $device $k] x1 x2
    lassign [dict get $device column_y] y1 y2
    ristep::rect m1 $x1 [expr {min($y, $y1)}] $x2 [expr {max($y, $y2)}]
}

# Runs the gate bar out on metal1 to height y
proc ristep::latch_gate_to {device y} {
    set g [dict get $device gate]
    set gy [dict get $device gate_y]
    ristep::rect m1 [expr {$g - 0.085}] [expr {min($y, $gy)}] [expr {$g + 0.085}] [expr {max($y, $gy)}]
}

proc ristep::latch_via {x y} {
    ristep::rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    ristep::rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    ristep::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ristep::latch_track {y x1 x2} {
    ristep::rect m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

# Joins two diffusion columns in a row on metal1, across the guard rings between them
proc ristep::latch_strap {device1 k1 device2 k2 y} {
    set x1 [lindex [ristep::latch_column $device1 $k1] 0]
    set x2 [lindex [ristep::latch_column $device2 $k2] 1]
    ristep::rect m1 [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]
}

# Coordinates on the 0.005 um grid, free of float residue
proc ristep::latch_round {values} {
    set result {}
    foreach v $values {
        lappend result [expr {round($v * 200) / 200.0}]
    }
    return $result
}

proc ristep::latch_label {name layer x1 y1 x2 y2} {
    ristep::rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# The latch core is mirrored about the tail: cross-coupled pair, input pair and precharge
# pair on the left for the P side and on the right for the M side. The buffers and the
# set-reset latch follow on the right. Runs along the channel between the NMOS row (bottom)
# and the PMOS row (top) are on metal2, and the drops to the devices are on metal1.
proc ristep::latch_cell {cell p} {
    set w [dict get $p w]
    set l [dict get $p l]
    set logic_l [dict get $p logic_l]
    # Shorter gates bring the gate contact and its vias within 0.14 um of the diffusion columns
    foreach {key value} [list l $l logic_l $logic_l] {
        if {$value < 0.5} {
            error "$key $value is below 0.5 um, too short for the gate contacts between the columns"
        }
    }
    ristep::start $cell

    # column positions
    set pair_w [ristep::latch_width 1 $l]
    set twin_w [ristep::latch_width 2 $logic_l]
    set logic_w [ristep::latch_width 1 $logic_l]
    set side_w [expr {max($pair_w, $twin_w)}]
    set x_cross_p 0.0
    set x_side_p $pair_w
    set x_tail [expr {$x_side_p + $side_w}]
    set x_side_m [expr {$x_tail + $twin_w}]
    set x_cross_m [expr {$x_side_m + $side_w}]
    set x_logic [expr {$x_cross_m + $pair_w}]
    set right [expr {$x_logic + 6 * $logic_w}]

    # rows and channel tracks
    set n_top [expr {max([ristep::latch_height n $w], [ristep::latch_height n 1.0])}]
    set pitch 0.7
    set track {}
    for {set k 0} {$k < 5} {incr k} {
        lappend track [expr {$n_top + 0.3 + $k * $pitch}]
    }
    lassign $track t_inp t_lxm t_strobe t_lxp t_inm
    set p_bottom [expr {$t_inm + 0.3}]
    set p_height [expr {max([ristep::latch_height p $w], [ristep::latch_height p 1.68])}]
    set top [expr {$p_bottom + $p_height}]
    if {$top > 20.0} {
        error "latch is [format %.2f $top] um tall for w $w, more than 20 um"
    }
    set p_y [dict create]
    foreach pw [list $w 0.42 0.84 1.68] {
        dict set p_y $pw [expr {$top - [ristep::latch_height p $pw]}]
    }

    # core devices
    set xn_p [ristep::latch_mos n xn_p $x_cross_p 0 $w $l]
    set xp_p [ristep::latch_mos p xp_p $x_cross_p [dict get $p_y $w] $w $l]
    set in_p [ristep::latch_mos n in_p $x_side_p 0 $w $l]
    set pre_p [ristep::latch_mos p pre_p $x_side_p [dict get $p_y 0.42] 0.42 $logic_l 2]
    set tail [ristep::latch_mos n tail $x_tail 0 1.0 $logic_l 2]
    set in_m [ristep::latch_mos n in_m [expr {$x_side_m + $side_w - $pair_w}] 0 $w $l]
    set pre_m [ristep::latch_mos p pre_m [expr {$x_side_m + $side_w - $twin_w}] \
        [dict get $p_y 0.42] 0.42 $logic_l 2]
    set xn_m [ristep::latch_mos n xn_m $x_cross_m 0 $w $l]
    set xp_m [ristep::latch_mos p xp_m $x_cross_m [dict get $p_y $w] $w $l]

    # logic devices, one column each
    set logic {}
    set k 0
    foreach {name pw} {b_set 0.84 b_reset 0.84 h_q_a 1.68 h_q_b 1.68 h_qb_a 1.68 h_qb_b 1.68} {
        set x [expr {$x_logic + $k * $logic_w}]
        lappend logic [ristep::latch_mos n ${name}_n $x 0 0.42 $logic_l] \
            [ristep::latch_mos p ${name}_p $x [dict get $p_y $pw] $pw $logic_l]
        incr k
    }
    lassign $logic set_n set_p reset_n reset_p q_na q_pa q_nb q_pb qb_na qb_pa qb_nb qb_pb

    # supplies
    ristep::pin VDD m1 0 [expr {$top - 0.5}] $right $top 6
    ristep::pin VSS m1 0 0 $right 0.5 7
    ristep::rect nwell 0 $p_bottom $right $top
    foreach {device k} [list $xp_p 1 $pre_p 1 $pre_m 1 $xp_m 0 $set_p 0 $reset_p 0 $q_pa 0 $qb_pa 0] {
        ristep::latch_column_to $device $k $top
    }
    foreach {device k} [list $tail 1 $set_n 0 $reset_n 0 $q_na 0 $q_nb 1 $qb_na 0 $qb_nb 1] {
        ristep::latch_column_to $device $k 0
    }

    # regenerating nodes: drains straight through the channel, gates likewise
    ristep::latch_column_to $xn_p 0 [lindex [dict get $xp_p column_y] 0]
    ristep::latch_column_to $xn_m 1 [lindex [dict get $xp_m column_y] 0]
    foreach {n_device p_device} [list $xn_p $xp_p $xn_m $xp_m] {
        ristep::latch_gate_to $n_device [dict get $p_device gate_y]
    }
    ristep::latch_column_to $pre_p 2 $t_lxp
    ristep::latch_column_to $pre_m 0 $t_lxm

    # LXP and LXM run the same length with the same four vias each
    set reset_gate [dict get $reset_n gate]
    set run_x1 [expr {[ristep::latch_column_x $xn_p 0] - 0.16}]
    set run_x2 [expr {$reset_gate + 0.16}]
    ristep::latch_track $t_lxp $run_x1 $run_x2
    ristep::latch_track $t_lxm $run_x1 $run_x2
    foreach x [list [dict get $xn_p gate] [ristep::latch_column_x $pre_p 2] \
        [ristep::latch_column_x $xn_m 1] $reset_gate] {
        ristep::latch_via $x $t_lxp
    }
    foreach x [list [ristep::latch_column_x $xn_p 0] [ristep::latch_column_x $pre_m 0] \
        [dict get $xn_m gate] [dict get $set_n gate]] {
        ristep::latch_via $x $t_lxm
    }
    ristep::latch_label LXP m2 [expr {$run_x2 - 0.6}] [expr {$t_lxp - 0.16}] $run_x2 [expr {$t_lxp + 0.16}]
    ristep::latch_label LXM m2 [expr {$run_x2 - 0.6}] [expr {$t_lxm - 0.16}] $run_x2 [expr {$t_lxm + 0.16}]

    # LDP and LDM: input drain to cross-coupled source in the row, up to the precharge drain
    set strap_y [expr {0.74 + $w / 2.0}]
    ristep::latch_strap $xn_p 1 $in_p 0 $strap_y
    ristep::latch_strap $in_m 1 $xn_m 0 $strap_y
    ristep::latch_column_to $in_p 0 [lindex [dict get $pre_p column_y] 0]
    ristep::latch_column_to $in_m 1 [lindex [dict get $pre_m column_y] 0]
    lassign [ristep::latch_column $in_p 0] x1 x2
    ristep::latch_label LDP m1 $x1 [expr {$t_strobe - 0.15}] $x2 [expr {$t_strobe + 0.15}]
    lassign [ristep::latch_column $in_m 1] x1 x2
    ristep::latch_label LDM m1 $x1 [expr {$t_strobe - 0.15}] $x2 [expr {$t_strobe + 0.15}]

    # LT: both input sources to the outer tail columns, which a metal2 bridge joins
    set tail_y [expr {0.74 + 0.5}]
    ristep::latch_strap $in_p 1 $tail 0 $tail_y
    ristep::latch_strap $tail 2 $in_m 0 $tail_y
    set bridge_x1 [ristep::latch_column_x $tail 0]
    set bridge_x2 [ristep::latch_column_x $tail 2]
    ristep::latch_via $bridge_x1 $tail_y
    ristep::latch_via $bridge_x2 $tail_y
    ristep::latch_label LT m2 $bridge_x1 [expr {$tail_y - 0.16}] $bridge_x2 [expr {$tail_y + 0.16}]

    # Inputs rise from each gate to a lane just above the row and cross into the tail
    # column, where nothing comes down from the PMOS row, and climb there to the track.
    # Both runs go on past LDM, so each crosses LDP and LDM alike.
    set input_x2 [expr {[lindex [ristep::latch_column $in_m 1] 1] + 0.3}]
    set tail_x [dict get $tail gate]
    set rise [expr {max(0.8, ($logic_l + 0.29) / 2.0 + 0.6)}]
    foreach {device x y} [list $in_p [expr {$tail_x - $rise}] $t_inp $in_m [expr {$tail_x + $rise}] $t_inm] {
        set lane_y [expr {[dict get $device gate_y] + 0.37}]
        set g [dict get $device gate]
        ristep::latch_gate_to $device $lane_y
        ristep::rect m1 [expr {min($g, $x) - 0.085}] [expr {$lane_y - 0.085}] \
            [expr {max($g, $x) + 0.085}] [expr {$lane_y + 0.085}]
        ristep::rect m1 [expr {$x - 0.085}] $lane_y [expr {$x + 0.085}] $y
        ristep::latch_via $x $y
        ristep::latch_track $y 0 $input_x2
    }

    # strobe to the tail and the precharge pairs, on past LDM as well
    ristep::latch_track $t_strobe 0 $input_x2
    foreach device [list $pre_p $tail $pre_m] {
        ristep::latch_gate_to $device $t_strobe
        ristep::latch_via [dict get $device gate] $t_strobe
    }

    # buffers: gate and drain columns straight through the channel
    foreach {n_device p_device} [list $set_n $set_p $reset_n $reset_p] {
        ristep::latch_gate_to $n_device [dict get $p_device gate_y]
        ristep::latch_column_to $n_device 1 [lindex [dict get $p_device column_y] 0]
    }

    # set-reset latch: gates straight through the channel, outputs and middles strapped in the rows
    foreach {n_device p_device} [list $q_na $q_pa $q_nb $q_pb $qb_na $qb_pa $qb_nb $qb_pb] {
        ristep::latch_gate_to $n_device [dict get $p_device gate_y]
    }
    foreach {a b} [list $q_na $q_nb $q_pa $q_pb $qb_na $qb_nb $qb_pa $qb_pb] {
        lassign [dict get $a column_y] y1 y2
        ristep::latch_strap $a 1 $b 0 [expr {($y1 + $y2) / 2.0}]
    }

    # SET and RESET
    set set_x1 [expr {[ristep::latch_column_x $set_n 1] - 0.16}]
    ristep::latch_track $t_strobe $set_x1 [expr {[dict get $qb_na gate] + 0.16}]
    ristep::latch_via [ristep::latch_column_x $set_n 1] $t_strobe
    ristep::latch_via [dict get $qb_na gate] $t_strobe
    ristep::latch_label SET m2 $set_x1 [expr {$t_strobe - 0.16}] [expr {$set_x1 + 0.6}] [expr {$t_strobe + 0.16}]
    set reset_x1 [expr {[ristep::latch_column_x $reset_n 1] - 0.16}]
    ristep::latch_track $t_inp $reset_x1 [expr {[dict get $q_na gate] + 0.16}]
    ristep::latch_via [ristep::latch_column_x $reset_n 1] $t_inp
    ristep::latch_via [dict get $q_na gate] $t_inp
    ristep::latch_label RESET m2 $reset_x1 [expr {$t_inp - 0.16}] [expr {$reset_x1 + 0.6}] [expr {$t_inp + 0.16}]

    # OUT and OUTB to the right edge
    ristep::latch_track $t_inp [expr {[ristep::latch_column_x $q_nb 0] - 0.16}] $right
    ristep::latch_column_to $q_nb 0 $t_inp
    ristep::latch_via [ristep::latch_column_x $q_nb 0] $t_inp
    ristep::latch_column_to $q_pb 1 $t_inp
    ristep::latch_via [ristep::latch_column_x $q_pb 1] $t_inp
    ristep::latch_via [dict get $qb_nb gate] $t_inp
    ristep::latch_track $t_inm [expr {[dict get $q_nb gate] - 0.16}] $right
    ristep::latch_via [dict get $q_nb gate] $t_inm
    ristep::latch_column_to $qb_nb 0 $t_inm
    ristep::latch_via [ristep::latch_column_x $qb_nb 0] $t_inm
    ristep::latch_column_to $qb_pb 1 $t_inm
    ristep::latch_via [ristep::latch_column_x $qb_pb 1] $t_inm

    # ports
    set pins [dict create bbox [ristep::latch_round [list 0 0 $right $top]]]
    foreach {name y index class} [list INP $t_inp 1 input INM $t_inm 2 input STROBE $t_strobe 3 input] {
        set rect [list 0 [expr {$y - 0.16}] 0.6 [expr {$y + 0.16}]]
        ristep::pin $name m2 {*}$rect $index $class
        dict set pins $name [list m2 {*}[ristep::latch_round $rect]]
    }
    foreach {name y index} [list OUT $t_inp 4 OUTB $t_inm 5] {
        set rect [list [expr {$right - 0.6}] [expr {$y - 0.16}] $right [expr {$y + 0.16}]]
        ristep::pin $name m2 {*}$rect $index output
        dict set pins $name [list m2 {*}[ristep::latch_round $rect]]
    }
    dict set pins VDD [list m1 {*}[ristep::latch_round [list 0 [expr {$top - 0.5}] $right $top]]]
    dict set pins VSS [list m1 {*}[ristep::latch_round [list 0 0 $right 0.5]]]
    return $pins
}
