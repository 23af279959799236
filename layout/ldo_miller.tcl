# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ldo_miller.tcl </dev/null

source [file join [file dirname [info script]] geometry.tcl]

# ldo_miller sizes
array set miller {
    rz_units 4
    rz_width 1.41
    rz_length 18.3
    cc_columns 2
    cc_rows 1
    cc_side 26.1
    cd_side 27.2
}

# ldo_miller
# Cd and Rz share the left column and the Cc units fill the columns to its right.
# Every MIM unit has its bottom plate on vout, so one metal3 sheet joins them all.

proc ldo_miller {} {
    global miller
    if {$miller(rz_units) % 2} {
        error "ldo_miller: an odd number of Rz strips ends at the far side from pg"
    }

    # the kit's own spacing between MIM units in an array
    set gap 1.2

    lassign [device ldo_miller_cc sky130_fd_pr__cap_mim_m3_1 \
        [list w $miller(cc_side) l $miller(cc_side)]] cc_left cc_bottom cc_right cc_top
    lassign [device ldo_miller_cd sky130_fd_pr__cap_mim_m3_1 \
        [list w $miller(cd_side) l $miller(cd_side)]] cd_left cd_bottom cd_right cd_top
    lassign [device ldo_miller_rz sky130_fd_pr__res_high_po_1p41 \
        [list w $miller(rz_width) l $miller(rz_length) nx $miller(rz_units) viagl 100]] \
        rz_left rz_bottom rz_right rz_top
    set cc_width [expr {$cc_right - $cc_left}]
    set cc_height [expr {$cc_top - $cc_bottom}]

    cellname create ldo_miller_parts
    load ldo_miller_parts

    # Cc array
    set array_left [expr {$cd_right - $cd_left + $gap}]
    set array_right [expr {$array_left + $miller(cc_columns) * ($cc_width + $gap) - $gap}]
    set array_top [expr {$miller(cc_rows) * ($cc_height + $gap) - $gap}]
    for {set column 0} {$column < $miller(cc_columns)} {incr column} {
        for {set row 0} {$row < $miller(cc_rows)} {incr row} {
            set x [expr {$array_left + $column * ($cc_width + $gap) - $cc_left}]
            set y [expr {$row * ($cc_height + $gap) - $cc_bottom}]
            place ldo_miller_cc $x $y
            set cc_x($column) $x
        }
    }

    # Cd at the top of the left column
    set cd_y [expr {$array_top - $cd_top}]
    place ldo_miller_cd [expr {-$cd_left}] $cd_y
    set cd_floor [expr {$cd_y + $cd_bottom}]

    # Rz below Cd, with room above for the pg climb and to the right for the cc_plate climb
    set rz_x [expr {$array_left - 6.0 - $rz_right}]
    set rz_y [expr {$cd_floor - 2.0 - $rz_top}]
    place ldo_miller_rz $rz_x $rz_y

    # vout, metal3 in every gap between the MIM units
    rect metal3 [expr {$array_left - $gap}] $cd_floor $array_left $array_top
    for {set column 1} {$column < $miller(cc_columns)} {incr column} {
        set x [expr {$array_left + $column * ($cc_width + $gap)}]
        rect metal3 [expr {$x - $gap}] 0 $x $array_top
    }
    for {set row 1} {$row < $miller(cc_rows)} {incr row} {
        set y [expr {$row * ($cc_height + $gap)}]
        rect metal3 $array_left [expr {$y - $gap}] $array_right $y
    }

    # cc_plate, metal4 down the middle of each column and a bar above the array.
    # The bottom plate's own metal4 strip runs down the right side of every unit.
    set bar_y [expr {$array_top + 1.2}]
    set column_last [expr {$miller(cc_columns) - 1}]
    for {set column 0} {$column < $miller(cc_columns)} {incr column} {
        wire metal4 $cc_x($column) [expr {$cc_height / 2.0}] $cc_x($column) [expr {$bar_y + 0.5}] 1.0
    }
    wire metal4 [expr {$cc_x(0) - 0.5}] $bar_y [expr {$cc_x($column_last) + 0.5}] $bar_y 1.0
    pin cc_plate metal4 $cc_x(0) [expr {$bar_y - 0.5}] [expr {$cc_x(0) + 2.0}] [expr {$bar_y + 0.5}]

    # Rz strips in series, joined in metal1 at alternate ends
    set pitch [expr {$miller(rz_width) + 0.48}]
    set head [expr {$miller(rz_length) / 2.0 + 1.0}]
    for {set unit 0} {$unit < $miller(rz_units)} {incr unit} {
        set strip($unit) [expr {$rz_x + ($unit - ($miller(rz_units) - 1) / 2.0) * $pitch}]
    }
    set top_head [expr {$rz_y + $head}]
    set bottom_head [expr {$rz_y - $head}]
    for {set unit 1} {$unit < $miller(rz_units)} {incr unit} {
        if {$unit % 2} {
            set y $bottom_head
        } else {
            set y $top_head
        }
        set left [expr {$strip([expr {$unit - 1}]) - 0.4}]
        set right [expr {$strip($unit) + 0.4}]
        pin rz_tap_$unit metal1 $left [expr {$y - 0.5}] $right [expr {$y + 0.5}]
    }

    # pg from the first strip up into the top plate of Cd
    lassign [stack {via1 via2 via3} $strip(0) $top_head 0 0.9] x y
    wire metal4 $x $y $x [expr {$cd_floor + 1.0}]
    pin pg metal4 [expr {$x - 0.4}] [expr {$y + 0.4}] [expr {$x + 0.4}] [expr {$y + 1.2}] 1

    # cc_plate from the last strip into the top plate of the first Cc unit
    set last $strip([expr {$miller(rz_units) - 1}])
    contact via1 $last $top_head
    set x [expr {$rz_x + $rz_right + 1.0}]
    wire metal2 $last $top_head $x $top_head
    lassign [stack {via2 via3} $x $top_head 0.9 0] x y
    set plate_x [expr {$array_left + 1.5}]
    wire metal4 $x $y $plate_x $y
    if {$y < 2.0} {
        # a single row of Cc sits above the strips' top, so the climb turns up into the first unit
        wire metal4 $plate_x $y $plate_x 2.0
    }

    # vout between the Cc columns, gnd on the guard ring's metal1
    set x [expr {$array_left + $cc_width + $gap / 2.0}]
    set y [expr {$array_top / 2.0}]
    pin vout metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}] 2
    set x [expr {$rz_x + $rz_left + 0.2}]
    pin gnd metal1 [expr {$x - 0.1}] [expr {$rz_y - 1.0}] [expr {$x + 0.1}] [expr {$rz_y + 1.0}] 3

    finish ldo_miller_parts ldo_miller
}

build ldo_miller
