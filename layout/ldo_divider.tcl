# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ldo_divider.tcl </dev/null

source [file join [file dirname [info script]] geometry.tcl]

# ldo_divider sizes
set divider(units) 16            ;# units in each string, as in the schematic
set divider(unit_width) 1.41     ;# the only width of the kit's 1p41 strip
set divider(unit_length) 46.3    ;# 10.9 kOhm a unit, so 4 uA through both strings at 1.4 V
set divider(ff_side) 22.2        ;# Cff of 1 pF
set divider(ff_gap) 1.0          ;# keeps the plates of Cff off the guard ring
set divider(bar) 0.8             ;# vout in metal3, as wide as the via2 pad it leaves

# ldo_divider
# The two strings are interleaved A B B A in one row of strips, with a dummy
# at each end. The upper string (A) runs left to right from vout and the lower
# string (B) right to left from fb, so both have the row's centroid. Cff
# stands to the right of the row, next to fb.

proc ldo_divider {} {
    global divider
    set units $divider(units)
    set strips [expr {2 * $units + 2}]

    # The ring is contacted on its top and bottom sides only, because the generator
    # overlaps the corner mcons of two sides that meet when both have them.
    set parameters [list w $divider(unit_width) l $divider(unit_length) nx $strips viagt 100 viagb 100]
    lassign [device ldo_divider_strips sky130_fd_pr__res_high_po_1p41 $parameters] row_left row_bottom
    lassign [extent xpc] - - - contact_top
    lassign [extent ppres] - - - body_top
    lassign [extent psd] - ring_bottom ring_right ring_top
    lassign [device ldo_divider_ff sky130_fd_pr__cap_mim_m3_1 \
        [list w $divider(ff_side) l $divider(ff_side)]] ff_left - - ff_top

    cellname create ldo_divider_parts
    load ldo_divider_parts

    # strip row with its guard ring
    set row_x [expr {-$row_left}]
    set row_y [expr {-$row_bottom}]
    place ldo_divider_strips $row_x $row_y
    set pitch [expr {$divider(unit_width) + 0.48}]
    for {set slot 0} {$slot < $strips} {incr slot} {
        set x($slot) [expr {$row_x + ($slot - ($strips - 1) / 2.0) * $pitch}]
    }
    set offset [expr {($contact_top + $body_top) / 2.0}]
    set top [expr {$row_y + $offset}]
    set bottom [expr {$row_y - $offset}]

    # middle of the ring's top and bottom sides
    set ring_high [expr {$row_y + $ring_top - 0.085}]
    set ring_low [expr {$row_y + $ring_bottom + 0.085}]

    # slots of the two strings, in series order
    set upper {}
    set lower {}
    for {set position 0} {$position < 2 * $units} {incr position} {
        if {$position % 4 == 0 || $position % 4 == 3} {
            lappend upper [expr {$position + 1}]
        } else {
            set lower [linsert $lower 0 [expr {$position + 1}]]
        }
    }

    # series joins at alternate ends, from the bottom. A join that passes over
    # two strips of the other string is drawn in metal2.
    foreach string [list $upper $lower] {
        for {set index 1} {$index < $units} {incr index} {
            set from $x([lindex $string [expr {$index - 1}]])
            set to $x([lindex $string $index])
            set y [expr {$index % 2 ? $bottom : $top}]
            if {abs($to - $from) < 1.5 * $pitch} {
                wire metal1 $from $y $to $y 0.8
            } else {
                contact via1 $from $y
                contact via1 $to $y
                wire metal2 $from $y $to $y 0.8
            }
        }
    }

    # dummies shorted to the ring at both ends
    foreach slot [list 0 [expr {$strips - 1}]] {
        wire metal1 $x($slot) $top $x($slot) $ring_high 0.8
        wire metal1 $x($slot) $bottom $x($slot) $ring_low 0.8
    }

    # gnd at the foot of the lower string
    set foot $x([lindex $lower end])
    wire metal1 $foot $top $foot $ring_high 0.8

    # Cff right of the ring, its bottom plate level with the top of the vout bar
    set bar_top [expr {$ring_high + $divider(bar) / 2.0}]
    set ff_x [expr {$row_x + $ring_right + $divider(ff_gap) - $ff_left}]
    set ff_y [expr {$bar_top - $ff_top}]
    place ldo_divider_ff $ff_x $ff_y

    # vout from the head of the upper string along the ring into the bottom plate
    set head $x([lindex $upper 0])
    lassign [stack {via1 via2} $head $top 0 0.9] - y
    wire metal3 $head $y $head $ring_high 0.8
    wire metal3 [expr {$head - 0.4}] $ring_high [expr {$ff_x + $ff_left + 1.0}] $ring_high $divider(bar)

    # fb joins the foot of the upper string, the head of the lower one and the top plate
    set upper_foot $x([lindex $upper end])
    set lower_head $x([lindex $lower 0])
    wire metal1 $lower_head $top $upper_foot $top 0.8
    lassign [stack {via1 via2 via3} [expr {max($upper_foot, $lower_head)}] $top 0.9 0] fb_x fb_y
    wire metal4 $fb_x $fb_y [expr {$ff_x + $ff_left + 2.0}] $fb_y

    # ports
    set middle [expr {($head + $ff_x + $ff_left) / 2.0}]
    mark vout metal3 $middle $ring_high 1
    mark fb metal4 [expr {$fb_x + 1.0}] $fb_y 2
    mark gnd metal1 $x(0) $ring_high 3

    finish ldo_divider_parts ldo_divider
}

build ldo_divider
