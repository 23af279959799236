# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ldo_pass.tcl </dev/null

source [file join [file dirname [info script]] geometry.tcl]

# ldo_pass sizes
set pass(segments) 16        ;# m_seg_01 to m_seg_16 of the schematic
set pass(fingers) 16         ;# nf of each segment
set pass(finger_width) 4.5   ;# W = 72 um over 16 fingers
set pass(length) 0.15        ;# the schematic's L
set pass(gate_bus) 1.0       ;# metal1, about 16 ohm along the row
set pass(rail) 2.2           ;# metal2 and metal3 together carry 21 mA at 85 C, 12 mA needed at dropout
set pass(tap) 0.5            ;# one licon row in each ring
set pass(well_gap) 0.3       ;# p-tap ring to n-well, 0.13 least

# ldo_pass
# The segments abut on shared source strips in one row, with the gate contacts
# alternating between a bus above and a bus below the row, as the kit draws them
# for L = 0.15 um. Every strip is lifted to its own metal2 line: the sources drop
# across the lower bus into the vin rail and the drains climb across the upper bus
# into the vout rail. The rails lie over the n-tap and p-tap rings.

proc ldo_pass {} {
    global pass
    set segment [island ldo_pass_segment sky130_fd_pr__pfet_01v8 \
        [list w $pass(finger_width) l $pass(length) nf $pass(fingers)]]

    cellname create ldo_pass_parts
    load ldo_pass_parts

    # segments
    set span [expr {[column $segment $pass(fingers)] - [column $segment 0]}]
    set strips {}
    for {set index 0} {$index < $pass(segments)} {incr index} {
        set placed [put $segment [expr {$index * $span - [column $segment 0]}] 0]
        foreach x [lrange [dict get $placed contacts] [expr {$index > 0}] end] {
            lappend strips $x
        }
    }
    set first [lindex $strips 0]
    set last [lindex $strips end]
    set strip_low [dict get $segment strip_low]
    set strip_high [dict get $segment strip_high]

    # vertical levels, upward from the row
    set bus_low [expr {[dict get $segment pad_high] - 0.23}]
    set bus_high [expr {$bus_low + $pass(gate_bus)}]
    set rail_low [expr {$strip_high + 0.35}]
    set rail_high [expr {$rail_low + $pass(rail)}]
    set inner_tap [expr {$bus_high + 0.05}]
    set well_edge [expr {$inner_tap + $pass(tap) + 0.18}]
    set outer_tap [expr {$well_edge + $pass(well_gap)}]
    set top [expr {$outer_tap + $pass(tap)}]

    # sideways levels, outward from the end strips
    set joiner [expr {$first - 0.47}]
    set inner_side [expr {$joiner - 0.2 - 0.05}]
    set well_side [expr {$inner_side - $pass(tap) - 0.18}]
    set outer_side [expr {$well_side - $pass(well_gap)}]
    set edge [expr {$outer_side - $pass(tap)}]
    set mirror [expr {$first + $last}]

    # strips: vias over the diffusion, sources down to vin and drains up to vout
    set count 0
    foreach x $strips {
        rect metal1 [expr {$x - 0.13}] $strip_low [expr {$x + 0.13}] $strip_high
        rect via1 [expr {$x - 0.13}] [expr {$strip_low + 0.15}] [expr {$x + 0.13}] [expr {$strip_high - 0.15}]
        if {$count % 2} {
            rect metal2 [expr {$x - 0.13}] [expr {$strip_low + 0.05}] [expr {$x + 0.13}] $rail_low
        } else {
            rect metal2 [expr {$x - 0.13}] -$rail_low [expr {$x + 0.13}] [expr {$strip_high - 0.05}]
        }
        incr count
    }

    # gate buses over the pad rows, joined at both ends
    foreach sign {1 -1} {
        rect metal1 $joiner [expr {$sign * $bus_low}] [expr {$mirror - $joiner}] [expr {$sign * $bus_high}]
    }
    foreach x [list $joiner [expr {$mirror - $joiner}]] {
        wire metal1 $x -$bus_high $x $bus_high 0.4
    }

    # n-well with its vin ring
    rect nwell $well_side -$well_edge [expr {$mirror - $well_side}] $well_edge
    foreach sign {1 -1} {
        set inner [expr {$sign * $inner_tap}]
        set outer [expr {$sign * ($inner_tap + $pass(tap))}]
        tap nsd [expr {$inner_side - $pass(tap)}] $inner [expr {$mirror - $inner_side + $pass(tap)}] $outer
        set x [expr {$sign > 0 ? $inner_side - $pass(tap) : $mirror - $inner_side}]
        tap nsd $x [expr {-$inner_tap - $pass(tap)}] [expr {$x + $pass(tap)}] [expr {$inner_tap + $pass(tap)}]
    }

    # gnd ring outside the well
    foreach sign {1 -1} {
        set inner [expr {$sign * $outer_tap}]
        set outer [expr {$sign * $top}]
        tap psd $edge $inner [expr {$mirror - $edge}] $outer
        set x [expr {$sign > 0 ? $edge : $mirror - $outer_side}]
        tap psd $x -$top [expr {$x + $pass(tap)}] $top
    }

    # rails over the rings, vout above and vin below. The vin rail meets the ring's
    # metal1 through a via1 row kept clear of its via2 bands, because Magic keeps one
    # contact type to an area.
    set left $outer_side
    set right [expr {$mirror - $outer_side}]
    foreach sign {1 -1} {
        rect metal2 $left [expr {$sign * $rail_low}] $right [expr {$sign * $rail_high}]
        rect metal3 $left [expr {$sign * $rail_low}] $right [expr {$sign * $rail_high}]
    }
    set ring_low [expr {$inner_tap + 0.09}]
    set ring_high [expr {$inner_tap + $pass(tap) - 0.09}]
    rect via2 [expr {$left + 0.15}] [expr {$rail_low + 0.15}] [expr {$right - 0.15}] [expr {$rail_high - 0.15}]
    rect via1 $inner_side [expr {-$ring_low - 0.03}] [expr {$mirror - $inner_side}] [expr {-$ring_high + 0.03}]
    rect via2 [expr {$left + 0.15}] [expr {-$rail_low - 0.15}] [expr {$right - 0.15}] [expr {-$ring_low + 0.1}]
    rect via2 [expr {$left + 0.15}] [expr {-$ring_high - 0.1}] [expr {$right - 0.15}] [expr {-$rail_high + 0.15}]

    # pg out to the left edge in metal2
    rect via1 [expr {$joiner - 0.13}] -0.13 [expr {$joiner + 0.13}] 0.13
    wire metal2 $edge 0 [expr {$joiner + 0.16}] 0 0.4

    # ports in the order of the schematic. vin and vout sit at the middle of their
    # rails, where a feed drops a quarter of what it drops at an end.
    set x [expr {$mirror / 2.0}]
    pin vin metal3 [expr {$x - 0.5}] [expr {-$rail_high}] [expr {$x + 0.5}] [expr {-$rail_low}] 1
    pin pg metal2 $edge -0.2 [expr {$edge + 0.5}] 0.2 2
    pin vout metal3 [expr {$x - 0.5}] $rail_low [expr {$x + 0.5}] $rail_high 3
    set x [expr {$mirror - $edge}]
    pin gnd metal1 [expr {$x - 0.4}] -1.0 [expr {$x - 0.1}] 1.0 4

    finish ldo_pass_parts ldo_pass
}

build ldo_pass
