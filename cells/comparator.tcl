# Comparator: two auto-zeroed preamplifier stages and the strobed latch
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] latch_cell.tcl]
source [file join [file dirname [info script]] preamp.tcl]

set p [ristep::params {pair1_w 8 pair1_l 4 pair2_w 4 pair2_l 2 load_w 1 load_l 4 tail_w 4 tail_l 16
    tail1_units 2 tail2_units 2 bleed1_units 9 bleed2_units 9 bleed_ref_units 10 bleed_w 2.5 bleed_l 10
    coupling1_ff 800 coupling2_ff 100 feedback_nfet nfet_01v8_lvt feedback_w 0.42 feedback_l 0.15
    feedback1_pfet pfet_01v8 feedback1_pw 0.42 feedback1_pl 0.5 feedback2_pfet pfet_01v8
    feedback2_pw 0.42 feedback2_pl 0.5 latch_w 4 latch_l 2 bypass_ff 4000 gate_load_ff 100.516
    coupling1_side 19.87 coupling2_side 6.924 load2_ff 60 load2_side 5.333 logic_l 0.5 out build/gds}]
set pair1_length [dict get $p pair1_l]
set height 39.0

# latch first, in its own cell
set latch [ristep::latch_cell latch [dict create w [dict get $p latch_w] l [dict get $p latch_l] \
    logic_l [dict get $p logic_l]]]

ristep::start comparator

# control bundle along the bottom
# The bias tracks lie under VDD, away from the control tracks: beside EQ1B and FB2 they took
# 41 and 31 fF over the test column, and every equalising edge kicked the tails and bleeds.
set vss_y 0.6
set track_y [dict create VBN 1.5 VBP 2.0 VDD 2.75]
set y 3.5
foreach net {FB1 FB1B EQ1 EQ1B FB2 FB2B EQ2 EQ2B STROBE} {
    dict set track_y $net $y
    set y [expr {$y + 0.5}]
}
proc bundle_top {net} {
    return [expr {[dict get $::track_y $net] + 0.13}]
}

# stage 1 at the left edge, next to INP and INM
# the generator draws a MiM's side to 0.01 um
set side1 [expr {round([dict get $p coupling1_side] * 100.0) / 100.0}]
set side2 [expr {round([dict get $p coupling2_side] * 100.0) / 100.0}]
set cap2_gap 2.0

proc stage_spec {p k axis side cap_gap pad_y pair_l tracks bleed_x tail_x exit_y} {
    set fb_pmodel [dict get $p feedback${k}_pfet]
    return [dict create axis $axis pad_y $pad_y pair_w [dict get $p pair${k}_w] pair_l $pair_l \
        load_w [dict get $p load_w] load_l [dict get $p load_l] \
        fb_nmodel [dict get $p feedback_nfet] fb_nw [dict get $p feedback_w] fb_nl [dict get $p feedback_l] \
        fb_pmodel $fb_pmodel fb_pw [dict get $p feedback${k}_pw] fb_pl [dict get $p feedback${k}_pl] \
        side $side cap_gap $cap_gap tracks $tracks vss_y $::vss_y bleed_x $bleed_x tail_x $tail_x \
        exit_y $exit_y eload_units [dict get $p bleed${k}_units]]
}

proc stage_tracks {k} {
    return [dict create fb [dict get $::track_y FB$k] fbb [dict get $::track_y FB${k}B] \
        eq [dict get $::track_y EQ$k] eqb [dict get $::track_y EQ${k}B] vdd [dict get $::track_y VDD] \
        vbn [dict get $::track_y VBN] vbp [dict get $::track_y VBP]]
}

proc bleed_inputs {x0} {
    set inputs [ristep::preamp_bias_inputs $x0]
    return [dict create l [dict get $inputs bleed_l] r [dict get $inputs bleed_r]]
}

# Stage 1's plates stand apart far enough for the gate drops to land outside the outputs,
# 1 um clear of them. A plate narrower than the pair row needs more than the usual 0.4 um.
# The plates also stand as far apart as the equalising loads below them reach, because the
# left plate keeps to the left edge, where INP joins it.
set pad1 [expr {[bundle_top EQ1B] + 0.6}]
set spec1 [stage_spec $p 1 0 $side1 0.4 $pad1 $pair1_length {} {} 0 {}]
set plan1 [ristep::preamp_plan $spec1]
set eload1_outer [dict get [ristep::preamp_eload_plan $spec1 $plan1] outer]
set cap1_gap [expr {max(0.4, ceil(20.0 * ([dict get $plan1 out_x] + 0.135 - $side1)) / 10.0,
    ceil(20.0 * ($eload1_outer + 0.2 - $side1 - 1.86)) / 10.0)}]
set axis1 [expr {0.3 + $side1 + 1.86 + $cap1_gap / 2.0}]

# Heights of the output twisted pairs. The two runs of a pair keep 2 um apart, which
# halves their mutual capacitance against runs 1 um apart.
set o1_low 5.5
set o1_high 7.5
set o2_low 8.4
set o2_high 10.4

# A stage's bleed and tail tracks end on verticals in the bias block to its right, so the
# block's left edge, just clear of the capacitors, is fixed first.
set cap1_right [expr {$axis1 + $side1 + 1.86 + $cap1_gap / 2.0}]
# Stage 1's first output swap sits this far right of O1P's vertical, and its metal3 jog
# keeps 1 um from the tail vertical even where the capacitors end short of it.
set swap1_dx 2.3
set bias1_x0 [expr {max($cap1_right + 0.9, [ristep::preamp_grid $axis1] + [dict get $plan1 out_x] + $swap1_dx + 1.9)}]
set stage1 [ristep::preamp_stage s1 [stage_spec $p 1 $axis1 $side1 $cap1_gap $pad1 $pair1_length \
    [stage_tracks 1] [bleed_inputs $bias1_x0] [dict get [ristep::preamp_bias_inputs $bias1_x0] tail] \
    [dict create l $o1_low r $o1_high]]]

set bias1 [ristep::preamp_bias s1 [dict create x0 $bias1_x0 pad_y [expr {[bundle_top EQ1B] + 0.6}] \
    tail_w [dict get $p tail_w] tail_l [dict get $p tail_l] tail_units [dict get $p tail1_units] \
    bleed_w [dict get $p bleed_w] bleed_l [dict get $p bleed_l] bleed_units [dict get $p bleed1_units] \
    top [expr {$height - 1.0}] \
    tracks [stage_tracks 1] vss_y $vss_y stage_rows [dict get $stage1 rows] \
    tail_y [dict get [dict get $stage1 rows] pair_tail] shield 1]]

# Stage 2 has its M half on the left, so stage 1's outputs run across without crossing.
set pad2 [expr {[bundle_top EQ2B] + 0.6}]
set spec2 [stage_spec $p 2 0 $side2 $cap2_gap $pad2 [dict get $p pair2_l] {} {} 0 {}]
set plan2 [ristep::preamp_plan $spec2]
set outer2 [expr {max([dict get $plan2 out_x], [dict get [ristep::preamp_eload_plan $spec2 $plan2] outer]) + 0.4}]
set axis2 [ristep::preamp_grid [expr {[dict get $bias1 right] + $outer2}]]
set cap2_right [expr {$axis2 + $side2 + 1.86 + $cap2_gap / 2.0}]
# The tail vertical keeps 2 um from O2M's, which it would otherwise load alone.
set bias2_x0 [expr {max($cap2_right + 0.9, $axis2 + $outer2 + 1.4)}]
set stage2 [ristep::preamp_stage s2 [stage_spec $p 2 $axis2 $side2 $cap2_gap $pad2 [dict get $p pair2_l] \
    [stage_tracks 2] [bleed_inputs $bias2_x0] [dict get [ristep::preamp_bias_inputs $bias2_x0] tail] \
    [dict create l $o2_low r $o2_high]]]

set bias2 [ristep::preamp_bias s2 [dict create x0 $bias2_x0 pad_y $pad2 \
    tail_w [dict get $p tail_w] tail_l [dict get $p tail_l] tail_units [dict get $p tail2_units] \
    bleed_w [dict get $p bleed_w] bleed_l [dict get $p bleed_l] bleed_units [dict get $p bleed2_units] \
    top [expr {$height - 1.0}] \
    tracks [stage_tracks 2] vss_y $vss_y stage_rows [dict get $stage2 rows] \
    tail_y [dict get [dict get $stage2 rows] pair_tail] shield 0]]

# each stage's capacitors stay below the top edge
foreach k {1 2} stage [list $stage1 $stage2] {
    foreach cap {cap_l cap_r} {
        set y2 [lindex [dict get [dict get $stage $cap] m3] 3]
        if {$y2 > $height - 0.3} {
            error "stage $k capacitors reach [format %.2f $y2] um, past the [format %.2f [expr {$height - 0.3}]] um allowed"
        }
    }
}

# latch above the bundle
lassign [dict get $latch bbox] latch_x1 latch_y1 latch_w latch_h
set latch_x0 [expr {[dict get $bias2 right] + 2.2}]
set latch_y0 [expr {[bundle_top STROBE] + 0.5}]
if {$latch_y0 + $latch_h > $height - 0.3} {
    error "latch of [format %.2f $latch_h] um does not fit above the bundle"
}
box values [ristep::um $latch_x0] [ristep::um $latch_y0] [ristep::um $latch_x0] [ristep::um $latch_y0]
getcell latch child 0 0 parent [ristep::um $latch_x0] [ristep::um $latch_y0]
identify xl
select clear

# risers to the latch inputs
set rise_o2m [expr {$latch_x0 - 2.4}]
set rise_strobe [expr {$latch_x0 - 1.6}]
set rise_o2p [expr {$latch_x0 - 0.8}]

proc latch_pin_y {name} {
    lassign [dict get $::latch $name] layer x1 y1 x2 y2
    return [expr {$::latch_y0 + ($y1 + $y2) / 2.0}]
}

# channel at the right edge
set channel_x0 [expr {$latch_x0 + $latch_w + 0.6}]
set x $channel_x0
set stripes {}
# the bias stripes run between the supplies' for the same reason
foreach net {VSS VBN VBP VDD FB1 FB1B EQ1 EQ1B FB2 FB2B EQ2 EQ2B STROBE} {
    set width [expr {$net in {VDD VSS} ? 1.2 : 0.5}]
    dict set stripes $net [list $x [expr {$x + $width}]]
    set x [expr {$x + $width + 0.4}]
}
set right [expr {$x - 0.4 + 0.3}]
proc stripe_x {net} {
    lassign [dict get $::stripes $net] x1 x2
    return [expr {($x1 + $x2) / 2.0}]
}

# rail and tracks from the channel
ristep::preamp_hbar m1 0.3 [expr {[stripe_x VSS] + 0.5}] $vss_y 0.6
ristep::preamp_tap_h p 0.5 [expr {$channel_x0 - 0.5}] $vss_y
ristep::preamp_hbar m2 0.3 [expr {[stripe_x VDD] + 0.5}] [dict get $track_y VDD] 0.6
set starts [dict create FB1 1.0 FB1B 1.0 EQ1 1.0 EQ1B 1.0 VBN $bias1_x0 VBP $bias1_x0 \
    FB2 [expr {$axis2 - $outer2}] FB2B [expr {$axis2 - $outer2}] \
    EQ2 [expr {$axis2 - $outer2}] EQ2B [expr {$axis2 - $outer2}] \
    STROBE [expr {$rise_strobe - 0.2}]]
dict for {net x1} $starts {
    set x2 [stripe_x $net]
    ristep::preamp_hbar m2 $x1 [expr {$x2 + 0.2}] [dict get $track_y $net] 0.26
    ristep::preamp_via via2 $x2 [dict get $track_y $net]
}
foreach x [list [expr {[stripe_x VSS] - 0.3}] [expr {[stripe_x VSS] + 0.3}]] {
    ristep::preamp_via {via1 via2} $x $vss_y
}
foreach x [list [expr {[stripe_x VDD] - 0.3}] [expr {[stripe_x VDD] + 0.3}]] {
    ristep::preamp_via via2 $x [dict get $track_y VDD]
}

# latch supplies and outputs
foreach net {VSS VDD} {
    lassign [dict get $latch $net] layer x1 y1 x2 y2
    set y [expr {$latch_y0 + ($y1 + $y2) / 2.0}]
    ristep::preamp_hbar m1 [expr {$latch_x0 + $x2 - 0.5}] [expr {[stripe_x $net] + 0.5}] $y 0.5
    foreach dx {-0.3 0.3} {
        ristep::preamp_via {via1 via2} [expr {[stripe_x $net] + $dx}] $y
    }
}
foreach net {OUT OUTB} index {3 4} {
    lassign [dict get $latch $net] layer x1 y1 x2 y2
    ristep::preamp_hbar m2 [expr {$latch_x0 + $x2 - 0.5}] $right [expr {$latch_y0 + ($y1 + $y2) / 2.0}] 0.32
    ristep::pin $net m2 [expr {$right - 0.6}] [expr {$latch_y0 + $y1}] $right [expr {$latch_y0 + $y2}] $index output
}

# Two metal4 runs from left to right that swap tracks at every x in twists, so each
# spends the same length on the track nearer the bundle. At a swap the net on the low
# track climbs on metal3 under the other, which jogs down on metal4.
proc twisted_pair {a_x1 a_x2 b_x1 b_x2 low high twists} {
    set from [dict create a $a_x1 b $b_x1]
    set level [dict create a $low b $high]
    foreach x $twists {
        set up [expr {[dict get $level a] == $low ? "a" : "b"}]
        set down [expr {$up eq "a" ? "b" : "a"}]
        ristep::preamp_hbar m4 [dict get $from $up] [expr {$x - 0.75}] $low 0.5
        ristep::preamp_via via3 [expr {$x - 1.0}] $low
        ristep::rect m3 [expr {$x - 1.2}] [expr {$low - 0.2}] [expr {$x + 1.2}] [expr {$low + 0.2}]
        ristep::rect m3 [expr {$x + 0.8}] [expr {$low - 0.2}] [expr {$x + 1.2}] [expr {$high + 0.2}]
        ristep::preamp_via via3 [expr {$x + 1.0}] $high
        ristep::preamp_hbar m4 [dict get $from $down] [expr {$x + 0.25}] $high 0.5
        ristep::preamp_vbar m4 $x $low $high 0.5
        dict set from $up [expr {$x + 0.75}]
        dict set level $up $high
        dict set from $down [expr {$x - 0.25}]
        dict set level $down $low
    }
    ristep::preamp_hbar m4 [dict get $from a] $a_x2 [dict get $level a] 0.5
    ristep::preamp_hbar m4 [dict get $from b] $b_x2 [dict get $level b] 0.5
}

# Stage 1's outputs rise through its bias block on metal4 and cross above stage 2's
# capacitors to their bottom-plate strips, which climb to meet them.
set rise_o1p [expr {[dict get $bias1 right] - 4.5}]
set rise_o1m [expr {[dict get $bias1 right] - 2.0}]
set top_o1m 29.0
set top_o1p 31.2
# The right-hand output's lower run starts left of its own vertical, past the other
# output's, so both outputs carry the same wiring load (lengths set from the extracted
# netlist). The same holds for stage 2 further on.
twisted_pair [dict get $stage1 out_l] [expr {$rise_o1m + 0.25}] \
    [expr {[dict get $stage1 out_l] - 1.0}] [expr {$rise_o1p + 0.25}] $o1_low $o1_high \
    [list [expr {[dict get $stage1 out_r] + $swap1_dx}] [expr {$rise_o1p - 6.0}]]
ristep::preamp_vbar m4 $rise_o1m [expr {$o1_low - 0.25}] [expr {$top_o1m + 0.25}] 0.5
ristep::preamp_vbar m4 $rise_o1p [expr {$o1_high - 0.25}] [expr {$top_o1p + 0.25}] 0.5
foreach cap {cap_l cap_r} rise [list $rise_o1m $rise_o1p] y [list $top_o1m $top_o1p] {
    lassign [dict get [dict get $stage2 $cap] strip] x1 y1 x2 y2
    ristep::rect m4 $x1 $y2 $x2 [expr {$y + 0.25}]
    ristep::preamp_hbar m4 [expr {$rise - 0.25}] $x2 $y 0.5
}

# stage 2 outputs to the latch
# stage 2's swaps sit in the bias block, clear of its tail, VBP and VDD verticals
set tail2_x [dict get [ristep::preamp_bias_inputs $bias2_x0] tail]
twisted_pair [dict get $stage2 out_l] [expr {$rise_o2p + 0.25}] \
    [expr {[dict get $stage2 out_r] - 14.0}] [expr {$rise_o2m + 0.25}] $o2_low $o2_high \
    [list [expr {$tail2_x + 1.7}] [expr {$latch_x0 - 4.5}]]
foreach {x y0 net} [list $rise_o2p $o2_low INP $rise_o2m $o2_high INM $rise_strobe [dict get $track_y STROBE] STROBE] {
    set y1 [latch_pin_y $net]
    ristep::preamp_vbar m3 $x $y0 $y1 0.4
    if {$net eq "STROBE"} {
        ristep::preamp_via via2 $x $y0
    } else {
        ristep::preamp_via via3 $x $y0
    }
    ristep::preamp_via via2 $x $y1
    ristep::preamp_hbar m2 [expr {$x - 0.16}] [expr {$latch_x0 + 0.3}] $y1 0.32
}

# Stage-2 output loads above the latch, O2P's MiM under O2M's, each reached by its own riser
# on metal3 and metal4 from the left, with its bottom-plate strip on metal4 to the VSS stripe.
# capm.11 keeps both 1.34 um clear of the latch and of the risers.
set load_side [expr {round([dict get $p load2_side] * 100.0) / 100.0}]
set load_half [expr {$load_side / 2.0}]
set load_cx [ristep::preamp_grid [expr {$latch_x0 + 1.5 + $load_half + 0.93}]]
set load_p_cy [ristep::preamp_grid [expr {$latch_y0 + $latch_h + 1.6 + $load_half + 0.2}]]
set load_m_cy [ristep::preamp_grid [expr {$load_p_cy + $load_side + 1.8}]]
if {$load_m_cy + $load_half + 0.2 > $height - 0.3} {
    error "stage-2 loads of [format %.2f $load_side] um reach past the row's top edge"
}
foreach net {O2P O2M} x [list $rise_o2p $rise_o2m] cy [list $load_p_cy $load_m_cy] {
    set mim [ristep::preamp_mim load_[string tolower $net] $load_side $load_cx $cy 0]
    set y1 [latch_pin_y [expr {$net eq "O2P" ? "INP" : "INM"}]]
    ristep::preamp_vbar m3 $x $y1 $cy 0.4
    ristep::preamp_via via3 $x $cy
    lassign [dict get $mim plate] px1 py1 px2 py2
    ristep::preamp_hbar m4 [expr {$x - 0.25}] [expr {$px1 + 1.0}] $cy 0.5
    lassign [dict get $mim strip] sx1 sy1 sx2 sy2
    ristep::preamp_hbar m4 [expr {($sx1 + $sx2) / 2.0}] [expr {[stripe_x VSS] + 0.25}] $cy 0.5
    ristep::preamp_via via3 [stripe_x VSS] $cy
}

# INP onto the left plate, INM under it on metal2 to the right plate
set cap_l [dict get $stage1 cap_l]
set cap_r [dict get $stage1 cap_r]
set inm_y [expr {[dict get $stage1 landing_y] - 0.3}]
set inp_y [expr {$inm_y + 0.6 + 3.1}]
set inm_run [dict get $cap_l cy]
set inm_x [expr {[lindex [dict get $cap_r m3] 0] + 1.05}]
ristep::pin INP m3 0 $inp_y 0.6 [expr {$inp_y + 0.6}] 1 input
ristep::pin INM m3 0 [expr {$inm_y - 0.3}] 0.6 [expr {$inm_y + 0.3}] 2 input
ristep::preamp_via via2 0.4 $inm_y
ristep::preamp_vbar m2 0.4 $inm_y $inm_run 0.37
ristep::preamp_hbar m2 0.4 $inm_x $inm_run 0.37
ristep::preamp_via via2 $inm_x $inm_run

# INP gets the mirror image of that metal2 on its own plate, to load both inputs alike
set mirror1 [expr {2.0 * [ristep::preamp_grid $axis1]}]
set inp_run [expr {$inm_run - 1.0}]
ristep::preamp_vbar m2 [expr {$mirror1 - 0.4}] $inm_y $inp_run 0.37
ristep::preamp_hbar m2 [expr {$mirror1 - $inm_x}] [expr {$mirror1 - 0.4}] $inp_run 0.37
ristep::preamp_via via2 [expr {$mirror1 - $inm_x}] $inp_run

# stripes
set index 5
foreach net {FB1 FB1B FB2 FB2B EQ1 EQ1B EQ2 EQ2B STROBE VBN VBP VDD VSS} {
    lassign [dict get $stripes $net] x1 x2
    set class [expr {$net in {VDD VSS} ? "inout" : "input"}]
    ristep::pin $net m3 $x1 0 $x2 $height $index $class
    incr index
}

# inner net names for the benches
proc inner_label {name layer x y} {
    box values [ristep::um [expr {$x - 0.1}]] [ristep::um [expr {$y - 0.1}]] \
        [ristep::um [expr {$x + 0.1}]] [ristep::um [expr {$y + 0.1}]]
    label $name FreeSans 0.1um 0 0 0 c $layer
}
foreach {stage gate_l gate_r out_l out_r} [list $stage1 G1P G1M O1M O1P $stage2 G2M G2P O2P O2M] {
    set rows [dict get $stage rows]
    set y [expr {[dict get $rows gate] + 1.0}]
    inner_label $gate_l m3 [dict get $stage gate_l] $y
    inner_label $gate_r m3 [dict get $stage gate_r] $y
    set y [expr {[dict get $rows out_r] + 0.25}]
    inner_label $out_l m3 [dict get $stage out_l] $y
    inner_label $out_r m3 [dict get $stage out_r] $y
}

ristep::finish comparator [dict get $p out]/comparator.gds [list 0 0 $right $height]
puts "comparator: [format %.2f $right] x $height um"
foreach stage {1 2} bias [list $bias1 $bias2] {
    puts "stage $stage bleed: [dict get $bias rows] rows of up to [dict get $bias fingers] fingers"
}
quit -noprompt
