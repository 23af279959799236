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

# a 0 V source between the tail net and each matched device, to read its current
# as the sum of the returned sources
proc sense_tails {text cell gates prefix} {
    lassign [subcircuit_parts $text $cell] head body rest
    set sources {}
    set count 0
    foreach match [find_tails $body $gates] {
        lassign $match index position node
        set source v_${prefix}_$count
        lset body $index "[replace_word [lindex $body $index] $position ${prefix}_$count]\n$source $node ${prefix}_$count 0"
        lappend sources $source
        incr count
    }
    return [list [join_parts $head $body $rest] $sources]
}

# the netlist with one link replaced by a tian probe: the series source points at the
# driven gate and the test current goes into it, as at the main loop's fb break
proc swap_link {text cell sensing driven} {
    lassign [subcircuit_parts $text $cell] head body rest
    lassign [find_link $body $sensing $driven] index sensing_node driven_node
    lset body $index "v_loop_probe $driven_node $sensing_node dc 0 ac {probe_v}\ni_loop_probe 0 $driven_node dc 0 ac {probe_i}"
    return [list [join_parts $head $body $rest] $sensing_node $driven_node]
}

# the netlist without the named devices; a netlisted subcircuit instance carries an extra x
proc remove_devices {text cell names} {
    lassign [subcircuit_parts $text $cell] head body rest
    set kept {}
    set removed {}
    foreach line $body {
        set name [lindex [element_parts $line] 0]
        set match ""
        foreach wanted $names {
            if {$name eq [string tolower $wanted] || $name eq "x[string tolower $wanted]"} {
                set match $wanted
            }
        }
        if {[is_element $line] && $match ne ""} {
            lappend removed $match
        } else {
            lappend kept $line
        }
    }
    set missing {}
    foreach wanted $names {
        if {$wanted ni $removed} {
            lappend missing $wanted
        }
    }
    if {[llength $missing]} {
        error "no device [join $missing {, }] in $cell"
    }
    return [join_parts $head $kept $rest]
}

# the one nfet from tail with its gate on the role, its width scaled
proc scale_tail {text cell gate factor} {
    lassign [subcircuit_parts $text $cell] head body rest
    set tails [find_tails $body [list $gate]]
    if {[llength $tails] != 1} {
        error "[llength $tails] tail devices with the gate on $gate, expected one"
    }
    set index [lindex $tails 0 0]
    set line [lindex $body $index]
    set words [regexp -all -inline {\S+} $line]
    set position [lsearch -regexp $words {^[Ww]=}]
    if {$position < 0 || ![string is double -strict [set width [string range [lindex $words $position] 2 end]]]} {
        error "tail device has no numeric width: $line"
    }
    if {![string is double -strict $factor] || $factor <= 0} {
        error "width factor $factor is no positive number"
    }
    lset body $index [replace_word $line $position W=[format %.6g [expr {$width * $factor}]]]
    return [join_parts $head $body $rest]
}
