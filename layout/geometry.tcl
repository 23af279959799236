# geometry helpers shared by the leaf scripts, all in um

set root [file normalize [file join [file dirname [info script]] ..]]
set output $root/build/layout

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a wire along one axis, centred on the line between the two points
proc wire {layer x1 y1 x2 y2 {width 0.8}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } elseif {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } else {
        error "wire on $layer is neither horizontal nor vertical"
    }
}

set contact_below {via1 metal1 via2 metal2 via3 metal3}
set contact_above {via1 metal2 via2 metal3 via3 metal4}

proc contact {type x y} {
    set below [dict get $::contact_below $type]
    set above [dict get $::contact_above $type]
    rect $below [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect $above [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect $type [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Magic keeps one contact type per area, so a climb over several metals steps
# dx dy between its contacts. Returns the place of the last one.
proc stack {types x y dx dy} {
    set previous ""
    foreach type $types {
        if {$previous ne ""} {
            wire [dict get $::contact_above $previous] [expr {$x - $dx}] [expr {$y - $dy}] $x $y
        }
        contact $type $x $y
        set previous $type
        set x [expr {$x + $dx}]
        set y [expr {$y + $dy}]
    }
    return [list [expr {$x - $dx}] [expr {$y - $dy}]]
}

proc pin {name layer x1 y1 x2 y2 {index ""}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# one kit device in a scratch cell of its own; returns its bounding box
proc device {cell generator parameters} {
    cellname create $cell
    load $cell
    set parameters [dict merge [sky130::${generator}_defaults] $parameters]
    set parameters [sky130::${generator}_check $parameters]
    sky130::${generator}_draw $parameters
    select top cell
    set bounds {}
    foreach value [box values] {
        lappend bounds [expr {$value / 200.0}]
    }
    return $bounds
}

# places a scratch cell with its origin at x y
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# bounding box in um of one layer in the loaded cell, or a sliver where it is absent
proc extent {layer} {
    select top cell
    select clear
    select area $layer
    set bounds {}
    foreach value [select bbox] {
        lappend bounds [expr {$value / 200.0}]
    }
    select clear
    return $bounds
}

# a row of fingers drawn by the kit, with the centres of its diffusion contacts
# and gates and the heights of its contact strips and gate pads
proc island {cell generator parameters} {
    set parameters [dict merge {guard 0} $parameters]
    device $cell $generator $parameters
    set fingers [dict get $parameters nf]
    lassign [extent ndiffc] left bottom right top
    if {$right - $left < 0.1} {
        lassign [extent pdiffc] left bottom right top
    }
    set pitch [expr {($right - $left - 0.17) / $fingers}]
    set contacts {}
    set gates {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend contacts [expr {$left + 0.085 + $index * $pitch}]
        if {$index < $fingers} {
            lappend gates [expr {$left + 0.085 + ($index + 0.5) * $pitch}]
        }
    }
    lassign [extent polycont] pad_left pad_bottom pad_right pad_top
    return [dict create cell $cell contacts $contacts gates $gates \
        strip_low [expr {$bottom - 0.06}] strip_high [expr {$top + 0.06}] \
        pad_low [expr {$pad_bottom - 0.03}] pad_high [expr {$pad_top + 0.03}] \
        pad_half [expr {[lindex $gates 0] - $pad_left + 0.06}]]
}

# places an island with its origin at x y and moves its coordinates with it
proc put {island x y} {
    place [dict get $island cell] $x $y
    foreach key {contacts gates} {
        set moved {}
        foreach value [dict get $island $key] {
            lappend moved [expr {$value + $x}]
        }
        dict set island $key $moved
    }
    foreach key {strip_low strip_high pad_low pad_high} {
        dict set island $key [expr {[dict get $island $key] + $y}]
    }
    return $island
}

# places an island with one contact at x and its gate pads, or its middle, on y
proc seat {island index x y} {
    return [put $island [expr {$x - [column $island $index]}] [expr {$y - [pad $island]}]]
}

proc column {island index} {
    return [lindex [dict get $island contacts] $index]
}

proc finger {island index} {
    return [lindex [dict get $island gates] $index]
}

proc pad {island} {
    return [expr {([dict get $island pad_low] + [dict get $island pad_high]) / 2.0}]
}

# metal1 from a strip or pad at x y down or up to a metal2 track
proc strap {x y track} {
    wire metal1 $x $y $x $track 0.3
    contact via1 $x $track
}

# via1 of the least size on a contact strip, for strips too close for a full contact
proc tack {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc track {x1 x2 y} {
    wire metal2 $x1 $y $x2 $y 0.4
}

# the pad row of an island, or under gates shorter than 0.26 um, where the kit
# alternates the gate contacts, its low or high row
proc row {island {side ""}} {
    set low [dict get $island pad_low]
    set high [dict get $island pad_high]
    switch -- $side {
        low {set high [expr {$low + 0.23}]}
        high {set low [expr {$high - 0.23}]}
    }
    return [list $low $high]
}

# joins the gate pads of fingers first to last
proc bar {island first last {side ""}} {
    set half [dict get $island pad_half]
    lassign [row $island $side] low high
    rect metal1 [expr {[finger $island $first] - $half}] $low [expr {[finger $island $last] + $half}] $high
}

# ties a gate pad to the contact strip beside it
proc diode {island gate contact} {
    set x [column $island $contact]
    set low [expr {min([dict get $island pad_low], [dict get $island strip_low])}]
    set high [expr {max([dict get $island pad_high], [dict get $island strip_high])}]
    rect metal1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] $high
    rect metal1 $x [dict get $island pad_low] [finger $island $gate] [dict get $island pad_high]
}

# substrate or well tie, contacted up to metal1 over its whole length
proc tap {type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    set left [expr {min($x1, $x2) + 0.15}]
    set bottom [expr {min($y1, $y2) + 0.15}]
    set right [expr {max($x1, $x2) - 0.15}]
    set top [expr {max($y1, $y2) - 0.15}]
    rect [dict get {psd psc nsd nsc} $type] $left $bottom $right $top
    rect li [expr {$left - 0.08}] [expr {$bottom - 0.08}] [expr {$right + 0.08}] [expr {$top + 0.08}]
    rect mcon $left $bottom $right $top
    rect metal1 [expr {$left - 0.06}] [expr {$bottom - 0.06}] [expr {$right + 0.06}] [expr {$top + 0.06}]
}

# a res_generic_m1 link of 0.5 by 0.5 um cut into a vertical metal1 line
proc link {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.45}] [expr {$x + 0.25}] [expr {$y + 0.45}]
    rect rmetal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# a label on a small square of metal already drawn
proc mark {name layer x y {index ""}} {
    pin $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $index
}

# flattens the scratch top into the leaf and writes it
proc finish {scratch leaf} {
    load $scratch
    flatten $leaf
    load $leaf
    cellname delete $scratch
    file mkdir $::output
    save $::output/$leaf.mag
}

# draws one leaf and quits; Magic goes on after an error in a script, so the leaf runs under catch
proc build {leaf} {
    if {[catch {$leaf} message]} {
        puts stderr "layout $leaf: $message"
        exit 1
    }
    puts "layout $leaf: build/layout/$leaf.mag"
    quit -noprompt
}
