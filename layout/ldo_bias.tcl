# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ldo_bias.tcl </dev/null

source [file join [file dirname [info script]] geometry.tcl]

# ldo_bias sizes, with the reason for each
set bias(unit_width) 2            ;# m_in's width, repeated by every sink and preload finger
set bias(unit_length) 16          ;# 32 um2 a unit, in strong inversion at 1 uA
set bias(soft_sink_width) 1       ;# half a unit, so the ramp capacitor discharges at half of ibias
set bias(mirror_width) 1          ;# the pfet mirror's W/nf, because the models bin on finger width
set bias(mirror_length) 10        ;# 40 um2 for the reference and for each ibn leg
set bias(cascode_length) 2        ;# output resistance of the low-voltage cascodes
set bias(fast_switch_width) 3     ;# keeps the fast leg's switch drop near 1 mV
set bias(fast_switch_length) 0.15 ;# the least length, for the same reason
set bias(switch_length) 0.5       ;# the range inverter and the soft-start switches, as drawn in the schematic
set bias(pre_switch_width) 4      ;# carries the 33 uA preload as a cascode
set bias(inverter_width) 1        ;# m_inv_p, twice m_inv_n for a balanced threshold
set bias(small_width) 0.5         ;# m_inv_n, m_soft_on and m_soft_off, which carry under 1 uA
set bias(ramp_side) 15            ;# 0.45 pF, for a preload ramp of some 100 ns
set bias(break) 0.8               ;# contact to contact across a diffusion break, 0.51 um of field
set bias(row_pitch) 2.8           ;# the least that keeps the poly of stacked unit rows 0.21 um apart
set bias(track) 1.0               ;# metal2 pitch that allows full vias on neighbouring tracks

# via1 of the least size on a gate pad, wider than tall so that it stays clear
# of the contact strips above and below the pad
proc pin_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal2 from a small via1 at x y up or down to a via2 at x to, for a net that
# climbs to metal3
proc riser {x y to} {
    tack $x $y
    wire metal2 $x $y $x $to 0.3
    contact via2 $x $to
}


# ldo_bias
# The pfet mirror is one row at the top with its gates contacted upward on vbp,
# in the order casc_bias, R R O O O, F, O O O R R, soft_src. Its drains drop onto
# the metal2 channel, under which the cascodes stand in the same order with their
# gates downward on vbpc. The nfet units fill five rows below. Four rows hold
# seven preload fingers each, and the middle row holds m_in at the centre with
# m_sink_ref and m_sink_cas beside it, one preload finger outside each and the
# soft-start sink at the right end. gnd and pre_mid run over the diffusion of
# every row. The ramp capacitor takes the column right of the units, and the
# switches and the range inverter stand above it under the end of the mirror.

proc ldo_bias {} {
    global bias
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8
    set above {topc 1 botc 0}
    set below {topc 0 botc 1}
    set gap $bias(break)
    set pitch $bias(track)

    # devices
    set mirror [list w $bias(mirror_width) l $bias(mirror_length) {*}$above]
    set side [island ldo_bias_mirror_side $lvt [list nf 6 {*}$mirror]]
    set middle [island ldo_bias_mirror_fast $lvt [list nf 1 {*}$mirror]]
    set cascode [list w $bias(mirror_width) l $bias(cascode_length) {*}$below]
    set pair [island ldo_bias_cascode_pair $lvt [list nf 2 {*}$cascode]]
    set triple [island ldo_bias_cascode_out $lvt [list nf 3 {*}$cascode]]
    set lone [island ldo_bias_cascode_fast $lvt [list nf 1 {*}$cascode]]
    set unit [list w $bias(unit_width) l $bias(unit_length) {*}$above]
    set preload [island ldo_bias_preload $nfet [list nf 7 {*}$unit]]
    set doublet [island ldo_bias_unit_pair $nfet [list nf 2 {*}$unit]]
    set single [island ldo_bias_unit $nfet [list nf 1 {*}$unit]]
    set soft_sink [island ldo_bias_soft_sink $nfet \
        [list w $bias(soft_sink_width) l $bias(unit_length) nf 1 {*}$above]]
    set fast_switch [island ldo_bias_fast_switch $pfet \
        [list w $bias(fast_switch_width) l $bias(fast_switch_length) nf 1 {*}$below]]
    set pre_switch [island ldo_bias_pre_switch $nfet \
        [list w $bias(pre_switch_width) l $bias(switch_length) nf 1 {*}$above]]
    set inverter_p [island ldo_bias_inverter_p $pfet \
        [list w $bias(inverter_width) l $bias(switch_length) nf 1 {*}$below]]
    set small_n [island ldo_bias_small_n $nfet \
        [list w $bias(small_width) l $bias(switch_length) nf 1 {*}$below]]
    set soft_on [island ldo_bias_soft_on $pfet \
        [list w $bias(small_width) l $bias(switch_length) nf 1 {*}$below]]
    lassign [device ldo_bias_ramp sky130_fd_pr__cap_mim_m3_1 \
        [list w $bias(ramp_side) l $bias(ramp_side)]] ramp_left ramp_bottom ramp_right ramp_top

    cellname create ldo_bias_parts
    load ldo_bias_parts

    # channel tracks under the mirror, counted down from its diffusion
    for {set index 1} {$index <= 6} {incr index} {
        set level($index) [expr {-$index * $pitch}]
    }
    set ref_y $level(1)
    set out_y $level(2)
    set fast_mid_y $level(3)
    set fast_src_y $level(4)
    set vbp_y $level(5)
    set ibn_y $level(6)

    # mirror row
    set y [expr {-[dict get $middle strip_low]}]
    set fast [put $middle 0 $y]
    set x [expr {[column $fast 0] - $gap - [column $side 6]}]
    set left [put $side $x $y]
    set x [expr {[column $fast 1] + $gap - [column $side 0]}]
    set right [put $side $x $y]
    set vin_y [expr {([dict get $fast strip_low] + [dict get $fast strip_high]) / 2.0}]
    set vbp_bar_y [pad $fast]
    set riser_left [expr {[column $left 0] - 0.9}]
    set riser_right [expr {[column $right 6] + 0.9}]

    # cascode row, the same order as the mirror
    set y [expr {$level(6) - $pitch - [dict get $pair strip_high]}]
    set cascode_fast [put $lone 0 $y]
    set x [expr {[column $cascode_fast 0] - $gap - [column $triple 3]}]
    set out_left [put $triple $x $y]
    set x [expr {[column $out_left 0] - $gap - [column $pair 2]}]
    set ref_left [put $pair $x $y]
    set x [expr {[column $cascode_fast 1] + $gap - [column $triple 0]}]
    set out_right [put $triple $x $y]
    set x [expr {[column $out_right 3] + $gap - [column $pair 0]}]
    set ref_right [put $pair $x $y]
    set vbpc_bar_y [pad $cascode_fast]

    # unit rows, row 4 at the top
    set top_tap_y [expr {[dict get $ref_left pad_low] - 0.7}]
    set row_y(4) [expr {$top_tap_y - 1.0}]
    for {set row 3} {$row >= 0} {incr row -1} {
        set row_y($row) [expr {$row_y([expr {$row + 1}]) - $bias(row_pitch)}]
    }
    set right_edge [expr {$riser_right + 0.4}]
    set ramp_x [expr {$right_edge - $ramp_right}]
    set ramp_edge [expr {$ramp_x + $ramp_left}]
    # units as close to the capacitor as soft_sink's metal3 allows, 1.34 um from its capm
    set centre [expr {$ramp_edge - 60.4}]
    foreach row {0 1 3 4} {
        set units($row) [put $preload $centre [expr {$row_y($row) - [pad $preload]}]]
    }
    set sink_in [put $single $centre [expr {$row_y(2) - [pad $single]}]]
    set sink_ref [seat $doublet 2 [expr {[column $sink_in 0] - $gap}] $row_y(2)]
    set sink_cas [seat $doublet 0 [expr {[column $sink_in 1] + $gap}] $row_y(2)]
    set soft_sink [seat $soft_sink 0 [expr {[column $sink_cas 2] + $gap}] $row_y(2)]
    set vbp_x [column $sink_ref 2]
    set vbpc_x [column $sink_cas 0]
    set soft_sink_x [column $soft_sink 1]
    set bottom_tap_y [expr {[dict get $units(0) strip_low] - 0.65}]
    for {set row 0} {$row <= 4} {incr row} {
        set gnd_y($row) [expr {$row_y($row) - 1.875}]
        set pm_y($row) [expr {$row_y($row) - 1.275}]
    }
    set stub_y [expr {$row_y(2) - 0.675}]
    set lift_y [expr {$row_y(2) + 0.1}]
    set ibias_x [expr {[column $units(0) 0] - 1.4}]
    set gnd_x [expr {$ibias_x - 1.4}]
    set pm_x [expr {$soft_sink_x + 1.0}]

    # ramp capacitor in the right-hand column
    set ramp_y [expr {$bottom_tap_y - 0.25 - $ramp_bottom}]
    place ldo_bias_ramp $ramp_x $ramp_y
    set ramp_floor [expr {$ramp_y + $ramp_top}]

    # switches under the right end of the mirror, pads in line
    set switch_pad_y -2.9
    set range_b_y [expr {$level(6) - 0.5}]
    set soft_sink_y [expr {$range_b_y - 1.0}]
    set pre_switch [put $pre_switch [expr {$pm_x - [column $pre_switch 0]}] \
        [expr {$level(1) - 0.5 - [dict get $pre_switch strip_high]}]]
    set inverter_p [seat $inverter_p 0 [expr {$pm_x + 3.7}] $switch_pad_y]
    set inverter_n [seat $small_n 0 [expr {[column $inverter_p 1] + 1.41}] $switch_pad_y]
    set soft_on [seat $soft_on 1 [column $right 6] $switch_pad_y]
    set soft_off [seat $small_n 1 [expr {[column $soft_on 0] - 0.91}] $switch_pad_y]
    set fast_switch [seat $fast_switch 0 [column $right 1] $range_b_y]

    # mirror sources on a vin track over the diffusion, tied to the n-tap at both ends
    foreach {island index} [list $left 1 $left 3 $left 5 $right 1 $right 3 $right 5] {
        tack [column $island $index] $vin_y
    }
    wire metal2 $riser_left $vin_y $riser_right $vin_y 0.3
    set well_tap_y [expr {[dict get $fast pad_high] + 0.72}]
    tap nsd [expr {$riser_left - 0.3}] [expr {$well_tap_y - 0.25}] \
        [expr {$riser_right + 0.3}] [expr {$well_tap_y + 0.25}]
    foreach x [list $riser_left $riser_right] {
        contact via1 $x $vin_y
        wire metal1 $x $vin_y $x $well_tap_y 0.3
    }

    # mirror gates on vbp, casc_bias a diode on vbpc
    lassign [row $fast] low high
    rect metal1 [expr {[finger $left 1] - [dict get $left pad_half]}] $low \
        [expr {[finger $right 5] + [dict get $right pad_half]}] $high
    diode $left 0 0

    # mirror drains down to the channel
    foreach {island index track} [list $left 2 $ref_y $left 4 $out_y $left 6 $out_y $fast 0 $fast_src_y \
        $fast 1 $fast_mid_y $right 0 $out_y $right 2 $out_y $right 4 $ref_y] {
        strap [column $island $index] 0 $track
    }

    # cascode sources and drains up to the channel, gates on one vbpc bar
    foreach island [list $ref_left $ref_right] {
        strap [column $island 0] [dict get $island strip_high] $vbp_y
        strap [column $island 1] [dict get $island strip_high] $ref_y
        strap [column $island 2] [dict get $island strip_high] $vbp_y
    }
    foreach island [list $out_left $out_right] {
        strap [column $island 0] [dict get $island strip_high] $ibn_y
        strap [column $island 1] [dict get $island strip_high] $out_y
        strap [column $island 2] [dict get $island strip_high] $ibn_y
        strap [column $island 3] [dict get $island strip_high] $out_y
    }
    foreach {index track} [list 0 $ibn_y 1 $fast_mid_y] {
        strap [column $cascode_fast $index] [dict get $cascode_fast strip_high] $track
    }
    lassign [row $cascode_fast] low high
    set x [column $left 0]
    rect metal1 [expr {$x - 0.15}] $low \
        [expr {[finger $ref_right 1] + [dict get $ref_right pad_half]}] $high
    wire metal1 $x 0 $x $vbpc_bar_y 0.3

    # channel tracks
    track [column $left 2] [column $right 4] $ref_y
    track [column $left 4] [column $right 2] $out_y
    track [column $cascode_fast 1] [column $fast 1] $fast_mid_y
    track [column $fast 0] [expr {[column $fast_switch 1] + 0.16}] $fast_src_y
    track [expr {$vbp_x - 0.4}] [column $ref_right 2] $vbp_y
    track [column $out_left 0] [column $out_right 2] $ibn_y

    # unit rows with gnd and pre_mid over the diffusion and ibias bars on the gates
    foreach row {0 1 3 4} {
        set island $units($row)
        for {set index 0} {$index <= 7} {incr index} {
            if {$index % 2} {
                tack [column $island $index] $pm_y($row)
            } else {
                tack [column $island $index] $gnd_y($row)
            }
        }
        wire metal2 $gnd_x $gnd_y($row) [expr {[column $island 6] + 0.16}] $gnd_y($row) 0.3
        wire metal2 [expr {[column $island 1] - 0.16}] $pm_y($row) $pm_x $pm_y($row) 0.3
        lassign [row $island] low high
        rect metal1 [expr {$ibias_x - 0.15}] $low \
            [expr {[finger $island 6] + [dict get $island pad_half]}] $high
    }

    # middle row with m_in at the centre, the sinks beside it and preload fingers outside
    tack [column $sink_ref 0] $pm_y(2)
    tack [column $sink_ref 1] $gnd_y(2)
    tack [column $sink_in 0] $gnd_y(2)
    tack [column $sink_cas 1] $gnd_y(2)
    tack [column $sink_cas 2] $pm_y(2)
    set x [column $soft_sink 0]
    rect metal1 [expr {$x - 0.115}] [expr {$gnd_y(2) - 0.16}] [expr {$x + 0.115}] \
        [dict get $soft_sink strip_low]
    tack $x $gnd_y(2)
    diode $sink_in 0 1
    wire metal2 $gnd_x $gnd_y(2) [expr {[column $soft_sink 0] + 0.16}] $gnd_y(2) 0.3
    wire metal2 [expr {[column $sink_ref 0] - 0.16}] $pm_y(2) $pm_x $pm_y(2) 0.3
    lassign [row $sink_in] low high
    rect metal1 [expr {$ibias_x - 0.15}] $low \
        [expr {[finger $soft_sink 0] + [dict get $soft_sink pad_half]}] $high
    wire metal1 $ibias_x $row_y(0) $ibias_x $row_y(4) 0.3

    # vbp, vbpc and soft_sink leave the middle row in metal3
    foreach x [list $vbp_x $vbpc_x $soft_sink_x] {
        riser $x $stub_y $lift_y
    }
    lassign [stack {via1 via2} [expr {$vbp_x - 0.9}] $vbp_bar_y 0.9 0] x y
    wire metal3 $vbp_x $lift_y $vbp_x $vbp_bar_y
    contact via2 $vbp_x $vbp_y
    set x [expr {$vbpc_x - 0.9}]
    pin_via $x $vbpc_bar_y
    wire metal2 $x $vbpc_bar_y $vbpc_x $vbpc_bar_y 0.3
    contact via2 $vbpc_x $vbpc_bar_y
    wire metal3 $vbpc_x $lift_y $vbpc_x $vbpc_bar_y
    wire metal3 $soft_sink_x $lift_y $soft_sink_x $soft_sink_y 0.4

    # gnd column and the p-taps above and below the units
    set tap_right [expr {$right_edge - 0.3}]
    tap psd [expr {$gnd_x - 0.25}] [expr {$bottom_tap_y - 0.25}] [expr {$gnd_x + 0.25}] [expr {$top_tap_y + 0.25}]
    foreach y [list $bottom_tap_y $top_tap_y] {
        tap psd [expr {$gnd_x - 0.25}] [expr {$y - 0.25}] $tap_right [expr {$y + 0.25}]
    }
    for {set row 0} {$row <= 4} {incr row} {
        contact via1 $gnd_x $gnd_y($row)
    }

    # pre_mid spine up to the preload switch
    set switch_y [dict get $pre_switch strip_low]
    wire metal2 $pm_x [expr {$pm_y(0) - 0.2}] $pm_x [expr {$top_tap_y + 0.9}] 0.4
    contact via1 $pm_x [expr {$top_tap_y + 0.9}]
    wire metal1 $pm_x [expr {$top_tap_y + 0.9}] $pm_x [expr {$switch_y + 0.2}] 0.3

    # ramp capacitor bottom plate down to the lower p-tap
    rect metal3 [expr {$ramp_edge - 1.7}] [expr {$bottom_tap_y - 0.25}] [expr {$ramp_edge + 0.5}] \
        [expr {$bottom_tap_y + 0.55}]
    stack {via1 via2} [expr {$ramp_edge - 2.1}] [expr {$bottom_tap_y + 0.15}] 0.9 0

    # range inverter
    set y [expr {([dict get $inverter_n strip_low] + [dict get $inverter_n strip_high]) / 2.0}]
    rect metal1 [expr {[column $inverter_p 1] - 0.115}] [expr {$y - 0.17}] \
        [expr {[column $inverter_n 0] + 0.115}] [expr {$y + 0.17}]
    set range_b_x [expr {([column $inverter_p 1] + [column $inverter_n 0]) / 2.0}]
    wire metal1 $range_b_x $y $range_b_x $range_b_y 0.3
    contact via1 $range_b_x $range_b_y
    set x [column $inverter_p 0]
    wire metal1 $x [dict get $inverter_p strip_high] $x $vin_y 0.3
    contact via1 $x $vin_y
    pin_via [finger $inverter_p 0] $switch_pad_y
    pin_via [finger $inverter_n 0] $switch_pad_y
    wire metal2 [finger $inverter_p 0] $switch_pad_y [finger $inverter_n 0] $switch_pad_y 0.26
    set x [expr {[column $inverter_n 1] + 0.7}]
    rect metal1 [expr {[column $inverter_n 1] - 0.115}] [expr {$y - 0.17}] [expr {$x + 0.15}] [expr {$y + 0.17}]
    wire metal1 $x $y $x $top_tap_y 0.3

    # soft-start switches with drains joined on pre_gate and gates on range_b
    rect metal1 [expr {[column $soft_off 1] - 0.115}] [expr {$y - 0.17}] \
        [expr {[column $soft_on 0] + 0.115}] [expr {$y + 0.17}]
    lassign [row $soft_on] low high
    rect metal1 [expr {[finger $soft_off 0] - [dict get $soft_off pad_half]}] $low \
        [expr {[finger $soft_on 0] + [dict get $soft_on pad_half]}] $high
    set x [expr {([finger $soft_off 0] + [finger $soft_on 0]) / 2.0}]
    wire metal1 $x $switch_pad_y $x $range_b_y 0.3
    contact via1 $x $range_b_y
    set range_b_right $x
    set x [column $right 6]
    wire metal1 $x 0 $x [dict get $soft_on strip_high] 0.3
    set pre_gate_x [expr {([column $soft_off 1] + [column $soft_on 0]) / 2.0}]
    riser $pre_gate_x $y $level(1)
    lassign [stack {via2 via3} $pre_gate_x $level(1) -0.9 0] x y
    wire metal4 $x $y $x [expr {$ramp_floor - 1.0}]

    # soft_off's source to the soft_sink run in metal3
    set x [expr {[column $soft_off 0] - 0.6}]
    set y [expr {([dict get $soft_off strip_low] + [dict get $soft_off strip_high]) / 2.0}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.17}] [expr {[column $soft_off 0] + 0.115}] [expr {$y + 0.17}]
    wire metal1 $x $y $x $soft_sink_y 0.3
    lassign [stack {via1 via2} $x $soft_sink_y -0.9 0] x y
    wire metal3 [expr {$soft_sink_x - 0.2}] $soft_sink_y $x $soft_sink_y 0.4

    # preload switch gate up to the ramp capacitor
    lassign [row $pre_switch] low high
    set x [expr {$pm_x + 1.8}]
    rect metal1 [expr {[finger $pre_switch 0] - [dict get $pre_switch pad_half]}] $low $x $high
    lassign [stack {via1 via2 via3} $x [pad $pre_switch] 0.9 0] x y
    wire metal4 $x $y $x [expr {$ramp_floor - 1.0}]

    # fast switch source straight up onto the mirror's vin contact
    set x [column $fast_switch 0]
    wire metal1 $x [dict get $fast_switch strip_high] $x 0 0.3
    tack [column $fast_switch 1] $fast_src_y
    pin_via [finger $fast_switch 0] $range_b_y
    wire metal2 [finger $fast_switch 0] $range_b_y $range_b_right $range_b_y 0.3

    # n-wells on vin
    rect nwell [expr {$riser_left - 0.5}] -0.4 [expr {$riser_right + 0.5}] [expr {$well_tap_y + 0.5}]
    rect nwell [expr {[column $ref_left 0] - 0.6}] [expr {[dict get $ref_left strip_low] - 0.55}] \
        [expr {[column $fast_switch 1] + 0.55}] -0.4
    foreach island [list $inverter_p $soft_on] {
        rect nwell [expr {[column $island 0] - 0.34}] [expr {[dict get $island strip_low] - 0.2}] \
            [expr {[column $island 1] + 0.34}] -0.4
    }

    # ports in netlist order, then the inner nets
    mark vin metal1 0 $well_tap_y 1
    mark gnd metal1 $gnd_x $row_y(2) 2
    mark ibias metal1 $ibias_x $row_y(2) 3
    mark range metal2 [expr {([finger $inverter_p 0] + [finger $inverter_n 0]) / 2.0}] $switch_pad_y 4
    mark ibn metal2 0 $ibn_y 5
    mark vout metal1 [column $pre_switch 1] [expr {($switch_y + [dict get $pre_switch strip_high]) / 2.0}] 6
    mark vbp metal1 0 $vbp_bar_y
    mark vbpc metal1 [finger $cascode_fast 0] $vbpc_bar_y
    mark ref_mid metal2 0 $ref_y
    mark out_mid metal2 0 $out_y
    mark fast_mid metal2 [column $fast 1] $fast_mid_y
    mark fast_src metal2 [column $fast 1] $fast_src_y
    mark range_b metal2 [expr {$range_b_right - 2.0}] $range_b_y
    mark pre_mid metal2 $pm_x $pm_y(4)
    mark soft_src metal1 [column $right 6] -0.6
    mark soft_sink metal3 [expr {$soft_sink_x + 2.0}] $soft_sink_y

    finish ldo_bias_parts ldo_bias
}

build ldo_bias
