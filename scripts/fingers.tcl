# joins the parallel fingers of Magic's extraction of a leaf into one instance with m
# tclsh scripts/fingers.tcl cell ?cell ...?
#
# reads build/extracted/CELL.spice, as signoff extract writes it, and writes build/fingers/CELL.spice.
# A transistor's fingers that share every terminal, model, w and l become one instance whose m is their
# count, with their diffusion areas and perimeters averaged, so the totals are kept. Source and drain
# are taken as one pair, since a finger's orientation alternates. Every other line is kept as it is.

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/files.tcl

proc parameters {words} {
    set values {}
    foreach word $words {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "unreadable parameter $word"
        }
        dict set values $key $value
    }
    return $values
}

# one cell's netlist text with its fingers joined
proc join_fingers {text} {
    set kept {}
    set groups {}
    set order {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^X} $line] || ![string match sky130_fd_pr__*fet* [lindex $words 5]]} {
            lappend kept $line
            continue
        }
        lassign $words name drain gate source body model
        set values [parameters [lrange $words 6 end]]
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} {
                error "transistor without $key: $line"
            }
        }
        if {[dict exists $values m] || [dict exists $values mult] || [dict exists $values nf]} {
            error "transistor already multiplied: $line"
        }

        # source and drain in a fixed order, with their areas
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            foreach {one other} {ad as pd ps} {
                set swap [dict get $values $one]
                dict set values $one [dict get $values $other]
                dict set values $other $swap
            }
        }
        set key [list $drain $gate $source $body $model [dict get $values w] [dict get $values l]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name count 0 ad 0 as 0 pd 0 ps 0]
        }
        dict with groups $key {
            incr count
            foreach area {ad as pd ps} {
                set $area [expr {[set $area] + [dict get $values $area]}]
            }
        }
        if {[llength $order] == 1 && [dict get $groups $key count] == 1} {
            lappend kept @fingers
        }
    }

    set devices {}
    foreach key $order {
        lassign $key drain gate source body model width length
        set group [dict get $groups $key]
        set count [dict get $group count]
        set line "[dict get $group name] $drain $gate $source $body $model"
        foreach area {ad pd as ps} {
            append line " $area=[format %.6g [expr {[dict get $group $area] / $count}]]"
        }
        append line " w=$width l=$length mult=$count m=$count"
        lappend devices $line
    }

    # the joined transistors go where the first one stood
    set lines {}
    foreach line $kept {
        if {$line eq "@fingers"} {
            lappend lines {*}$devices
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "fingers.tcl"} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh scripts/fingers.tcl cell ?cell ...?"
        exit 1
    }
    set output $root/build/fingers
    file mkdir $output
    foreach cell $argv {
        set path $root/build/extracted/$cell.spice
        if {![file exists $path]} {
            puts stderr "fingers $cell: no extraction at $path"
            exit 1
        }
        if {[catch {join_fingers [read_file $path]} joined]} {
            puts stderr "fingers $cell: $joined"
            exit 1
        }
        write_file $output/$cell.spice $joined
        puts "fingers $cell: build/fingers/$cell.spice"
    }
}
