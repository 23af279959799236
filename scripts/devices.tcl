# netlist edits by net, so that they also hold on an extracted, renumbered core

# one element a line
proc join_continuations {text} {
    return [regsub -all {\n\+} $text " "]
}

# the lines of one subcircuit's body, as {start end} line indices
proc subcircuit_range {lines cell} {
    set start -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set words [regexp -all -inline {\S+} [string tolower [lindex $lines $index]]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set start $index
        } elseif {$start >= 0 && [lindex $words 0] eq ".ends"} {
            return [list $start $index]
        }
    }
    error "no subcircuit $cell"
}

# a netlist as {head body rest} lists of lines, the body being the cell's subcircuit
proc subcircuit_parts {text cell} {
    set lines [split [join_continuations $text] \n]
    lassign [subcircuit_range $lines $cell] start end
    return [list [lrange $lines 0 $start-1] [lrange $lines $start $end] [lrange $lines $end+1 end]]
}

proc join_parts {head body rest} {
    return [join [concat $head $body $rest] \n]
}

# {name nodes model} of an element line; the model is the last word before the first parameter
proc element_parts {line} {
    set words [regexp -all -inline {\S+} $line]
    set last [expr {[llength $words] - 1}]
    for {set index 1} {$index < [llength $words]} {incr index} {
        if {[string first = [lindex $words $index]] >= 0} {
            set last [expr {$index - 1}]
            break
        }
    }
    return [list [string tolower [lindex $words 0]] [string tolower [lrange $words 1 $last-1]] \
        [string tolower [lindex $words $last]]]
}

proc is_element {line} {
    return [regexp {^\s*[A-Za-z]} $line]
}

# a net plays a role by its own name, as a flattened instance's net (x1_tail) or as an
# extracted piece (tail__3)
proc net_base {net role} {
    set net [string tolower $net]
    if {[regexp {^(.*?)__\w+$} $net -> base]} {
        set net $base
    }
    if {$net eq $role || [regexp "^x\\S*_[string map {. \\.} $role]\$" $net]} {
        return $net
    }
    return ""
}

# every node of the body that plays the role, or none; the net of that very name wins, and
# two other candidates fail
proc role_nodes {body role} {
    set found {}
    foreach line $body {
        if {![is_element $line]} {
            continue
        }
        foreach node [lindex [element_parts $line] 1] {
            set base [net_base $node $role]
            if {$base ne "" && (![dict exists $found $base] || $node ni [dict get $found $base])} {
                dict lappend found $base $node
            }
        }
    }
    if {[dict exists $found $role]} {
        return [dict get $found $role]
    }
    if {[dict size $found] > 1} {
        error "net $role is ambiguous: [join [dict keys $found] {, }]"
    }
    return [lindex [dict values $found] 0]
}

# {index name nodes model} of every element line of a body, flat
proc body_elements {body} {
    set elements {}
    for {set index 0} {$index < [llength $body]} {incr index} {
        set line [lindex $body $index]
        if {[is_element $line]} {
            lappend elements $index {*}[element_parts $line]
        }
    }
    return $elements
}

# the res_generic_m1 link between two roles, as {line_index first_node second_node}
proc find_link {body first second} {
    foreach role [list $first $second] {
        if {![llength [role_nodes $body $role]]} {
            error "no net $role"
        }
    }
    set first_nodes [role_nodes $body $first]
    set second_nodes [role_nodes $body $second]
    set found {}
    foreach {index name nodes model} [body_elements $body] {
        if {![string match *res_generic_m1 $model] || [llength $nodes] < 2} {
            continue
        }
        lassign $nodes one two
        if {$one in $first_nodes && $two in $second_nodes} {
            lappend found [list $index $one $two]
        } elseif {$two in $first_nodes && $one in $second_nodes} {
            lappend found [list $index $two $one]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] res_generic_m1 links between $first and $second, expected one"
    }
    return [lindex $found 0]
}

# nfets with one channel end on the tail net and the gate on one of the roles, as
# {line_index terminal_position tail_node}; an extracted device may have drain and source swapped,
# and a gate net that is absent finds nothing
proc find_tails {body gates {tail tail}} {
    set tail_nodes [role_nodes $body $tail]
    if {![llength $tail_nodes]} {
        error "no net $tail"
    }
    set gate_nodes {}
    foreach gate $gates {
        lappend gate_nodes {*}[role_nodes $body $gate]
    }
    set found {}
    foreach {index name nodes model} [body_elements $body] {
        if {![string match *nfet* $model] || [llength $nodes] != 4 || [lindex $nodes 1] ni $gate_nodes} {
            continue
        }
        if {[lindex $nodes 0] in $tail_nodes} {
            lappend found [list $index 1 [lindex $nodes 0]]
        } elseif {[lindex $nodes 2] in $tail_nodes} {
            lappend found [list $index 3 [lindex $nodes 2]]
        }
    }
    return $found
}

# the line with its word at a position replaced, the rest kept as written
proc replace_word {line position word} {
    lassign [lindex [regexp -all -indices -inline {\S+} $line] $position] from to
    return [string replace $line $from $to $word]
}

# a 0 V source between the tail net and each matched device, to read their current as the sum of the
# returned sources; shared gives the whole group one source, v_PREFIX, into a node of that name
proc sense_tails {text cell gates prefix {shared 0}} {
    lassign [subcircuit_parts $text $cell] head body rest
    set matches [find_tails $body $gates]
    if {$shared} {
        if {![llength $matches]} {
            return [list $text {}]
        }
        set nodes [lsort -unique [lmap match $matches {lindex $match 2}]]
        if {[llength $nodes] > 1} {
            error "the devices with the gate on [join $gates { or }] sit on [llength $nodes] pieces of the tail net:\
                [join $nodes {, }]"
        }
        if {[llength [role_nodes $body $prefix]]} {
            error "$cell already has a net $prefix"
        }
        foreach match $matches {
            lassign $match index position
            lset body $index [replace_word [lindex $body $index] $position $prefix]
        }
        set body [linsert $body end-1 "v_$prefix [lindex $nodes 0] $prefix 0"]
        return [list [join_parts $head $body $rest] [list v_$prefix]]
    }
    set sources {}
    set count 0
    foreach match $matches {
        lassign $match index position node
        set source v_${prefix}_$count
        lset body $index "[replace_word [lindex $body $index] $position ${prefix}_$count]\n$source $node ${prefix}_$count 0"
        lappend sources $source
        incr count
    }
    return [list [join_parts $head $body $rest] $sources]
}

# the added tails that the benches read, each group through one source named after its node
set tail_groups {pull_tail_sense pull_gate push_tail_sense push_gate}

# the amplifier with both groups of added tails sensed; a copy without the loops (loops 0) gets a source
# that carries nothing for each, so that the benches run on it unchanged
proc sensed_amplifier {text {loops 1} {cell ldo_ea}} {
    global tail_groups
    foreach {prefix gate} $tail_groups {
        lassign [sense_tails $text $cell [list $gate] $prefix 1] text sources
        if {[llength $sources]} {
            continue
        }
        if {$loops} {
            error "no device from tail has its gate on $gate in $cell"
        }
        lassign [subcircuit_parts $text $cell] head body rest
        set body [linsert $body end-1 "v_$prefix $prefix gnd 0"]
        set text [join_parts $head $body $rest]
    }
    return $text
}

# the netlist with one link replaced by a tian probe: the series source points at the
# driven gate and the test current goes into it, as at the main loop's fb break
proc swap_link {text cell sensing driven} {
    lassign [subcircuit_parts $text $cell] head body rest
    lassign [find_link $body $sensing $driven] index sensing_node driven_node
    lset body $index "v_loop_probe $driven_node $sensing_node dc 0 ac {probe_v}\ni_loop_probe 0 $driven_node dc 0 ac {probe_i}"
    return [list [join_parts $head $body $rest] $sensing_node $driven_node]
}

# nets that serve only the positive-feedback loops; every net named clamp_* does too
set loop_only_nets {pull_sense pull_gate pull_limit push_sense push_gate push_limit side_a_copy side_b_copy}

proc is_loop_only {node} {
    global loop_only_nets
    foreach role $loop_only_nets {
        if {[net_base $node $role] ne ""} {
            return 1
        }
    }
    return [regexp {^(x\S*_)?clamp_\w*?(__\w+)?$} [string tolower $node]]
}

# the amplifier without every element that has a terminal on a loop-only net, and the names removed
proc plain_amplifier {text {cell ldo_ea}} {
    lassign [subcircuit_parts $text $cell] head body rest
    set kept {}
    set removed {}
    foreach line $body {
        if {[is_element $line]} {
            lassign [element_parts $line] name nodes
            set loop_only 0
            foreach node $nodes {
                if {[is_loop_only $node]} {
                    set loop_only 1
                }
            }
            if {$loop_only} {
                lappend removed $name
                continue
            }
        }
        lappend kept $line
    }
    if {![llength $removed]} {
        error "no element of $cell has a terminal on a loop-only net"
    }
    return [list [join_parts $head $kept $rest] $removed]
}

# cell:net of every loop-only net in a subcircuit other than the amplifier
proc loop_nets_outside {text {cell ldo_ea}} {
    set found {}
    set inside ""
    foreach line [split $text \n] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [lindex $words 1]
            set nodes [lrange $words 2 end]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside ""
            continue
        } elseif {$inside ne "" && [is_element $line]} {
            set nodes [lindex [element_parts $line] 1]
        } else {
            continue
        }
        if {$inside eq [string tolower $cell]} {
            continue
        }
        foreach node $nodes {
            if {[is_loop_only $node] && "$inside:$node" ni $found} {
                lappend found $inside:$node
            }
        }
    }
    return $found
}

# an element line with its width scaled, and its junction areas and perimeters where they are numbers
proc scale_width {line factor} {
    set words [regexp -all -inline {\S+} $line]
    set position [lsearch -regexp $words {^[Ww]=}]
    if {$position < 0 || ![string is double -strict [string range [lindex $words $position] 2 end]]} {
        error "device has no numeric width: $line"
    }
    for {set position 0} {$position < [llength $words]} {incr position} {
        if {[regexp {^([Ww]|ad|as|pd|ps)=(.*)$} [lindex $words $position] -> key value]
            && [string is double -strict $value]} {
            set line [replace_word $line $position $key=[format %.6g [expr {$value * $factor}]]]
        }
    }
    return $line
}

# every nfet from tail with its gate on the role, its width scaled; an extracted tail is many fingers,
# each of which scales
proc scale_tail {text cell gate factor} {
    if {![string is double -strict $factor] || $factor <= 0} {
        error "width factor $factor is no positive number"
    }
    lassign [subcircuit_parts $text $cell] head body rest
    set tails [find_tails $body [list $gate]]
    if {![llength $tails]} {
        error "no device from tail has its gate on $gate"
    }
    foreach match $tails {
        set index [lindex $match 0]
        if {[catch {scale_width [lindex $body $index] $factor} line]} {
            error "tail $line"
        }
        lset body $index $line
    }
    return [join_parts $head $body $rest]
}

# width times multiplier of an element line
proc total_width {line} {
    set width ""
    set count 1
    foreach word [regexp -all -inline {\S+} $line] {
        regexp {^[Ww]=(.*)$} $word -> width
        regexp {^[Mm]=(.*)$} $word -> count
    }
    if {![string is double -strict $width] || ![string is double -strict $count]} {
        error "device has no numeric width and multiplier: $line"
    }
    return [expr {$width * $count}]
}

# the pfet loads of side_a and side_b as side -> {diode indices cross indices}; a diode load has its
# gate on its own side and a cross-coupled one on the other side, either directly or through a metal
# link (load_gate)
proc pair_loads {body} {
    set sides {side_a side_b}
    set elements [body_elements $body]
    foreach side $sides {
        set nodes($side) [role_nodes $body $side]
        if {![llength $nodes($side)]} {
            error "no net $side"
        }
        set gates($side) $nodes($side)
        foreach {index name terminals model} $elements {
            if {![string match *res_generic_m1 $model] || [llength $terminals] < 2} {
                continue
            }
            lassign $terminals one two
            if {$one in $nodes($side) && $two ni $gates($side)} {
                lappend gates($side) $two
            } elseif {$two in $nodes($side) && $one ni $gates($side)} {
                lappend gates($side) $one
            }
        }
    }
    set loads {}
    foreach side $sides other [lreverse $sides] {
        set found {diode {} cross {}}
        foreach {index name terminals model} $elements {
            if {![string match *pfet* $model] || [llength $terminals] != 4} {
                continue
            }
            lassign $terminals drain gate source
            if {$drain ni $nodes($side) && $source ni $nodes($side)} {
                continue
            }
            if {$gate in $gates($side)} {
                dict lappend found diode $index
            } elseif {$gate in $gates($other)} {
                dict lappend found cross $index
            }
        }
        foreach kind {diode cross} {
            if {![llength [dict get $found $kind]]} {
                error "no $kind load on $side"
            }
        }
        dict set loads $side $found
    }
    return $loads
}

# summed width of the loads at the given lines of a body
proc loads_width {body indices} {
    set width 0.0
    foreach index $indices {
        set width [expr {$width + [total_width [lindex $body $index]]}]
    }
    return $width
}

# k, the cross-coupled load's width over the diode load's, the same on both sides within 1%
proc cross_ratio {text {cell ldo_ea}} {
    lassign [subcircuit_parts $text $cell] head body rest
    set ratios {}
    dict for {side loads} [pair_loads $body] {
        dict set ratios $side [expr {[loads_width $body [dict get $loads cross]] / [loads_width $body [dict get $loads diode]]}]
    }
    lassign [dict values $ratios] first second
    if {abs($first - $second) > 0.01 * $first} {
        error "the cross-coupled loads differ: k [format %.4g $first] on side_a and [format %.4g $second] on side_b"
    }
    return $first
}

# the cell with its cross-coupled loads widened or narrowed to k against the diode loads, every finger
# scaled by one factor a side
proc set_cross_ratio {text ratio {cell ldo_ea}} {
    if {![string is double -strict $ratio] || $ratio <= 0} {
        error "cross ratio $ratio is no positive number"
    }
    lassign [subcircuit_parts $text $cell] head body rest
    dict for {side loads} [pair_loads $body] {
        set cross [dict get $loads cross]
        set factor [expr {$ratio * [loads_width $body [dict get $loads diode]] / [loads_width $body $cross]}]
        foreach index $cross {
            lset body $index [scale_width [lindex $body $index] $factor]
        }
    }
    return [join_parts $head $body $rest]
}

# the cell drawing its port's current through a 0 V source, v_supply_sense, from a new port net supply_pin
proc sense_supply {text {cell ldo_ea} {port vin}} {
    lassign [subcircuit_parts $text $cell] head body rest
    set words [string tolower [regexp -all -inline {\S+} [lindex $body 0]]]
    set position [lsearch -exact [lrange $words 2 end] $port]
    if {$position < 0} {
        error "$cell has no port $port"
    }
    if {[llength [role_nodes $body supply_pin]]} {
        error "$cell already has a net supply_pin"
    }
    lset body 0 [replace_word [lindex $body 0] [expr {$position + 2}] supply_pin]
    set body [linsert $body end-1 "v_supply_sense supply_pin $port 0"]
    return [join_parts $head $body $rest]
}
