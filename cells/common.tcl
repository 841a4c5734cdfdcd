# Shared procedures for the leaf cell generators

namespace eval ristep {}

# Parameters come as a Tcl dict in RISTEP_PARAMS, so the engine can drive every size
proc ristep::params {defaults} {
    set given {}
    if {[info exists ::env(RISTEP_PARAMS)]} {
        set given $::env(RISTEP_PARAMS)
    }
    if {[catch {dict size $given}]} {
        error "RISTEP_PARAMS is not a Tcl dict: $given"
    }
    foreach key [dict keys $given] {
        if {![dict exists $defaults $key]} {
            error "unknown parameter '$key' (known: [dict keys $defaults])"
        }
    }
    return [dict merge $defaults $given]
}

proc ristep::start {cell} {
    drc off
    snap internal
    load $cell -force
    select top cell
    erase *
    box values 0 0 0 0
}

proc ristep::um {value} {
    # 0.005 um grid
    return [expr {round($value * 200.0)}]
}

proc ristep::rect {layer x1 y1 x2 y2} {
    box values [ristep::um $x1] [ristep::um $y1] [ristep::um $x2] [ristep::um $y2]
    paint $layer
}

proc ristep::pin {name layer x1 y1 x2 y2 index {class inout}} {
    ristep::rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
    port class $class
}

# Places a kit device from Magic's generator with its lower left corner at (x, y)
proc ristep::device {gencell name x y args} {
    box values 0 0 0 0
    magic::gencell $gencell $name {*}$args
    select cell $name
    set bbox [box values]
    move to [ristep::um $x] [ristep::um $y]
    select clear
    set w [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
    set h [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
    return [list $w $h]
}

proc ristep::finish {cell gds bbox} {
    lassign $bbox x1 y1 x2 y2
    select top cell
    property FIXED_BBOX "[ristep::um $x1] [ristep::um $y1] [ristep::um $x2] [ristep::um $y2]"
    file mkdir [file dirname $gds]
    gds write $gds
}

# Unit MiM capacitor on the array pitch. The top plate rises to an m4 rail along the
# top edge and the bottom plate drops an m3 tab to the bottom edge, where the tiler
# picks them up. Rails stop half a spacing short of the side edges, so neighbours on
# other nets can abut and the tiler bridges neighbours on the same net.
proc ristep::mim_unit {cell p dummy} {
    set w [dict get $p w]
    set l [dict get $p l]
    set pitch_x [dict get $p pitch_x]
    set pitch_y [dict get $p pitch_y]
    set tab [dict get $p tab]

    ristep::start $cell
    set x0 [dict get $p margin]
    set y0 [dict get $p channel]
    lassign [ristep::device sky130::sky130_fd_pr__cap_mim_m3_1 xcap $x0 $y0 w $w l $l] dev_w dev_h

    # device geometry in its own frame (from the generator's rules)
    set top_x1 [expr {$x0 + 0.2 + 0.195}]
    set top_x2 [expr {$x0 + 0.2 + $w - 0.195}]
    set top_y2 [expr {$y0 + 0.2 + $l - 0.195}]
    set strip_x1 [expr {$x0 + $dev_w - 0.5}]
    set strip_x2 [expr {$x0 + $dev_w - 0.02}]
    set strip_y2 [expr {$y0 + $dev_h - 0.06}]

    set rail_y1 [expr {$strip_y2 + 0.3}]
    set rail_y2 [expr {$rail_y1 + $tab}]
    if {$rail_y2 + 0.15 > $pitch_y} {
        error "pitch_y $pitch_y leaves no room for the top rail (needs [expr {$rail_y2 + 0.15}])"
    }
    if {$x0 + $dev_w + 0.3 > $pitch_x + $x0} {
        error "pitch_x $pitch_x is narrower than the device and its spacing"
    }
    # capm.11: a MiM keeps 1.34 um from any other metal3, here the bottom plate of the unit
    # on its left and the tab of the unit above
    set capm_x1 [expr {$x0 + 0.2}]
    set capm_y2 [expr {$y0 + 0.2 + $l}]
    if {$x0 + $dev_w + 1.34 > $pitch_x + $capm_x1 + 1e-6} {
        error "pitch_x $pitch_x puts the next unit's MiM within 1.34 um of this bottom plate (capm.11)"
    }
    if {$capm_y2 + 1.34 > $pitch_y + 1e-6} {
        error "pitch_y $pitch_y puts the unit above within 1.34 um of this MiM (capm.11)"
    }

    set stub_x1 [expr {($top_x1 + $top_x2) / 2.0 - $tab / 2.0}]
    set stub_x2 [expr {$stub_x1 + $tab}]
    ristep::rect m4 $stub_x1 $top_y2 $stub_x2 $rail_y1

    set bot_x1 [expr {$x0 + 0.2}]
    set bot_x2 [expr {$bot_x1 + $tab}]
    ristep::rect m3 $bot_x1 0 $bot_x2 $y0

    # A top-plate strap runs from the bottom edge up to the rail, between the plate's contact
    # and the bottom-plate strip, so the tiler can join units in a column on m4. The dummy
    # has none, which leaves its column free for the top plate's way out of the ring.
    if {!$dummy} {
        # 0.4 um from the plate, which is wide metal4 (met4.5b) once the unit passes 3 um
        set strap_x1 [expr {$top_x2 + 0.4}]
        set strap_x2 [expr {$strip_x1 - 0.3}]
        if {$strap_x2 - $strap_x1 < 0.3} {
            error "no room for the top-plate strap between x $strap_x1 and $strap_x2"
        }
        ristep::rect m4 $strap_x1 0 $strap_x2 $rail_y1
    }

    if {$dummy} {
        # both plates on the rail
        ristep::rect m4 $strip_x1 $strip_y2 $strip_x2 $rail_y1
        ristep::pin DUM m4 0.15 $rail_y1 [expr {$pitch_x - 0.15}] $rail_y2 1
        ristep::rect m3 $bot_x1 0 $bot_x2 $y0
    } else {
        ristep::pin TOP m4 0.15 $rail_y1 [expr {$pitch_x - 0.15}] $rail_y2 1
        ristep::pin BOT m3 $bot_x1 0 $bot_x2 $y0 2
    }
    return [list 0 0 $pitch_x $pitch_y]
}

# Transmission gate from two generated devices. Source columns drop on m1 to the A bar,
# drain columns drop to vias onto the m2 B bar above it, gates rise on m1 to the top
# edge, and each guard ring brings its tie out on one side (VSS left, VDD right).
proc ristep::tgate {cell p} {
    foreach key {nmodel wn ln pmodel wp lp} {
        set $key [dict get $p $key]
    }
    ristep::start $cell
    set base 1.0
    set gap 0.6

    lassign [ristep::device sky130::sky130_fd_pr__$nmodel xn 0 $base \
        w $wn l $ln guard 1 topc 1 botc 0 viagl 100] n_w n_h
    set p_x0 [expr {$n_w + $gap}]
    lassign [ristep::device sky130::sky130_fd_pr__$pmodel xp $p_x0 $base \
        w $wp l $lp guard 1 topc 1 botc 0 viagr 100] p_w p_h

    # column and pad positions in the generator's layout
    set col_y1 [expr {$base + 0.74}]
    set n_cx [expr {$n_w / 2.0}]
    set p_cx [expr {$p_x0 + $p_w / 2.0}]
    set n_s [list [expr {$n_cx - $ln / 2.0 - 0.26}] [expr {$n_cx - $ln / 2.0 - 0.03}]]
    set n_d [list [expr {$n_cx + $ln / 2.0 + 0.03}] [expr {$n_cx + $ln / 2.0 + 0.26}]]
    set p_s [list [expr {$p_cx - $lp / 2.0 - 0.26}] [expr {$p_cx - $lp / 2.0 - 0.03}]]
    set p_d [list [expr {$p_cx + $lp / 2.0 + 0.03}] [expr {$p_cx + $lp / 2.0 + 0.26}]]
    set top [expr {$base + max($n_h, $p_h) + 0.3}]
    set width [expr {$p_x0 + $p_w}]

    # sources to A
    foreach col [list $n_s $p_s] {
        ristep::rect m1 [lindex $col 0] 0.3 [lindex $col 1] $col_y1
    }
    ristep::pin A m1 [lindex $n_s 0] 0 [lindex $p_s 1] 0.3 1

    # drains to B
    foreach col [list $n_d $p_d] {
        set cx [expr {([lindex $col 0] + [lindex $col 1]) / 2.0}]
        ristep::rect m1 [lindex $col 0] 0.5 [lindex $col 1] $col_y1
        ristep::rect m1 [expr {$cx - 0.16}] 0.5 [expr {$cx + 0.16}] 0.82
        ristep::rect m2 [expr {$cx - 0.16}] 0.5 [expr {$cx + 0.16}] 0.82
        ristep::rect via1 [expr {$cx - 0.13}] 0.53 [expr {$cx + 0.13}] 0.79
    }
    set b_x1 [expr {([lindex $n_d 0] + [lindex $n_d 1]) / 2.0 - 0.16}]
    set b_x2 [expr {([lindex $p_d 0] + [lindex $p_d 1]) / 2.0 + 0.16}]
    ristep::pin B m2 $b_x1 0.5 $b_x2 0.82 2

    # gates to the top edge
    set n_pad [expr {$base + $n_h - 0.89}]
    set p_pad [expr {$base + $p_h - 0.895}]
    ristep::pin EN m1 [expr {$n_cx - 0.145}] $n_pad [expr {$n_cx + 0.145}] $top 3 input
    ristep::pin ENB m1 [expr {$p_cx - 0.145}] $p_pad [expr {$p_cx + 0.145}] $top 4 input

    # ties
    ristep::pin VSS m1 0.15 [expr {$base + 0.29}] 0.38 [expr {$base + $n_h - 0.29}] 6
    ristep::pin VDD m1 [expr {$p_x0 + $p_w - 0.38}] [expr {$base + 0.29}] \
        [expr {$p_x0 + $p_w - 0.15}] [expr {$base + $p_h - 0.29}] 5
    return [list 0 0 $width $top]
}
