# the fast step with and without the positive-feedback devices at the locked corners

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/sim.tcl
source $root/scripts/pool.tcl
source $root/scripts/tables.tcl

set circuits {
    design "Design"
    plain "Without the loops"
    wide "Without the loops, equal supply"
}
set fixed_gate ibn
set supply_tolerance 0.01
set supply_steps 4
set parallel_runs 3

# [[corner]] tables of a limits file as name -> {process vdd temp passives}
proc read_corners {path} {
    set corners {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
            if {$inside} {
                lappend corners {}
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            error "unreadable line in $path: $line"
        }
        set corner [lindex $corners end]
        dict set corner $key $value
        lset corners end $corner
    }

    set result {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner in $path has no $key"
            }
        }
        set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
        if {$res ne $cap} {
            error "corner [dict get $corner name] has res $res and cap $cap"
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "corner [dict get $corner name] has no numeric $key"
            }
        }
        dict set result [dict get $corner name] [dict create process [dict get $corner process] \
            vdd [dict get $corner vdd] temp [dict get $corner temp] passives $res]
    }
    if {![dict size $result]} {
        error "no corners in $path"
    }
    return $result
}

# a deck on the given cells, run in its own folder; returns its printed figures
proc cells_run {folder bench header cells overrides} {
    file mkdir $folder
    write_file $folder/deck.sp [compose_deck $bench $header $cells $overrides]
    return [read_figures [deck_log $bench $folder]]
}

# ldo_ea's current from vin in uA, fast range at the fast step's resting load, settled by a transient
proc amplifier_supply {folder header cells overrides} {
    set values [cells_run $folder supply_ea $header [sense_supply $cells] $overrides]
    if {![dict exists $values supply_ua]} {
        error "no supply current printed in $folder"
    }
    return [dict get $values supply_ua]
}

# the factor at which a measure (a command prefix that takes it) meets the target within the tolerance,
# from its value at a factor of one, a proportional step and then secant steps; returns {factor value}
proc secant_match {measure target tolerance steps value} {
    foreach number [list $target $value] {
        if {![is_number $number] || $number <= 0} {
            error "$number is no positive number"
        }
    }
    set factor 1.0
    set next [expr {$target / double($value)}]
    for {set step 0} {abs($value / $target - 1) > $tolerance} {incr step} {
        if {$step == $steps} {
            error "still [format %.4g $value] against [format %.4g $target] after $steps steps"
        }
        if {$next <= 0} {
            error "secant step to a factor of [format %.4g $next]"
        }
        set last_factor $factor
        set last_value $value
        set factor $next
        set value [{*}$measure $factor]
        if {$value == $last_value} {
            error "the measure gives [format %.4g $value] at factors $last_factor and $factor"
        }
        set next [expr {$factor + ($target - $value) * ($factor - $last_factor) / ($value - $last_value)}]
    }
    return [list $factor $value]
}

# the supply current of the plain amplifier with its fixed tail scaled, each run in a folder of its own
proc scaled_supply {folder header plain overrides factor} {
    global fixed_gate
    return [amplifier_supply $folder/wide_[format %.4f $factor] $header [scale_tail $plain ldo_ea $fixed_gate $factor] \
        $overrides]
}

# the design, its copy without the loops, and that copy with the fixed tail scaled to the design's supply
# current, each with its fast step, as circuit -> figure -> value; cells hold every leaf
proc comparison_run {folder header cells overrides} {
    global fixed_gate supply_tolerance supply_steps
    file mkdir $folder
    set cells [join_continuations $cells]

    # the loops draw nothing outside ldo_ea, which this guards
    set outside [loop_nets_outside $cells ldo_ea]
    if {[llength $outside]} {
        error "loop-only nets outside ldo_ea, whose current the comparison does not count: [join $outside {, }]"
    }
    set design $cells
    lassign [plain_amplifier $cells] plain removed
    write_file $folder/removed.txt "[join $removed \n]\n"

    set target [amplifier_supply $folder/design_supply $header $design $overrides]
    set plain_supply [amplifier_supply $folder/plain_supply $header $plain $overrides]
    lassign [secant_match [list scaled_supply $folder $header $plain $overrides] $target $supply_tolerance \
        $supply_steps $plain_supply] factor wide_supply
    set wide [scale_tail $plain ldo_ea $fixed_gate $factor]

    set figures {}
    foreach circuit {design plain wide} supply [list $target $plain_supply $wide_supply] \
        width [list 1 1 $factor] loops {1 0 0} {
        set values [cells_run $folder/$circuit step_fast $header [sensed_amplifier [set $circuit] $loops] $overrides]
        dict set figures $circuit width_factor [format %.4g $width]
        dict set figures $circuit supply_ua [format %.4g $supply]
        foreach figure {undershoot overshoot recovery} {
            if {![dict exists $values $figure]} {
                error "no $figure printed in $folder/$circuit"
            }
            dict set figures $circuit $figure [dict get $values $figure]
        }
    }
    return $figures
}

# how much less the design's excursion is than the equal-supply copy's, in percent of the copy's
proc advantage_pct {design plain} {
    foreach value [list $design $plain] {
        if {![is_number $value]} {
            error "not a number: $value"
        }
    }
    if {$plain <= 0} {
        error "the plain copy's excursion $plain is not positive"
    }
    return [expr {100.0 * ($plain - $design) / $plain}]
}

# one corner, three circuits, written as "circuit figure value" lines
proc corner_run {name corner} {
    global root
    set folder $root/build/compare/$name
    file delete -force $folder
    file mkdir $folder
    spiceinit $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    set settings [dict create corner [dict get $corner process] passives [dict get $corner passives] \
        temp [dict get $corner temp] vin [dict get $corner vdd] rng 1]
    set figures [comparison_run $folder [condition_header $settings] [leaf_netlists {} 0] \
        ".param vdd=[dict get $corner vdd] rng=1"]
    set lines {}
    dict for {circuit values} $figures {
        dict for {figure value} $values {
            lappend lines "$circuit $figure $value"
        }
    }
    write_file $folder/figures.txt "[join $lines \n]\n"
}

# circuit -> figure -> value from a corner's figures.txt
proc read_corner_figures {path} {
    set figures {}
    foreach line [split [string trim [read_file $path]] \n] {
        if {[llength $line] != 3 || ![is_number [lindex $line 2]]} {
            error "unreadable line in $path: $line"
        }
        dict set figures {*}$line
    }
    return $figures
}

proc comparison_rows {corners results} {
    global circuits
    set rows {}
    foreach {name corner} $corners {
        set figures [dict get $results $name]
        set label "$name ([dict get $corner vdd] V, [dict get $corner temp] C, passives [dict get $corner passives])"
        foreach {figure about format} {
            width_factor "fixed tail width (times drawn)" %.2f
            supply_ua "ldo_ea supply at rest (uA)" %.2f
            undershoot "undershoot (mV)" %.1f
            overshoot "overshoot (mV)" %.1f
            recovery "recovery (us)" %.2f
        } {
            set row [list $label $about]
            set label ""
            foreach circuit [dict keys $circuits] {
                if {![dict exists $figures $circuit $figure]} {
                    error "$name: no $figure for $circuit"
                }
                lappend row [format $format [dict get $figures $circuit $figure]]
            }
            lappend rows $row
        }
    }
    return $rows
}

proc main {arguments} {
    global root circuits parallel_runs
    set corners [read_corners $root/signoff/ldo.limits.toml]
    if {[lindex $arguments 0] eq "-corner"} {
        set name [lindex $arguments 1]
        if {![dict exists $corners $name]} {
            error "no corner $name in signoff/ldo.limits.toml"
        }
        corner_run $name [dict get $corners $name]
        return 0
    }

    # one worker a corner, each running one ngspice at a time
    file mkdir $root/build/compare
    set jobs {}
    foreach name [dict keys $corners] {
        lappend jobs [list $root [list [info nameofexecutable] $root/scripts/compare.tcl -corner $name] \
            $root/build/compare/$name.log]
    }
    set failed 0
    set results {}
    foreach name [dict keys $corners] status [run_pool $jobs $parallel_runs] {
        if {$status || [catch {read_corner_figures $root/build/compare/$name/figures.txt} figures]} {
            set log [split [string trim [read_file $root/build/compare/$name.log]] \n]
            puts "$name: FAILED: [lindex $log end]; see build/compare/$name.log"
            incr failed
            continue
        }
        dict set results $name $figures
    }
    if {$failed} {
        return $failed
    }

    set header [concat [list Corner Figure] [dict values $circuits]]
    set rows [comparison_rows $corners $results]
    foreach row [concat [list $header] $rows] {
        puts [format "%-40s %-31s %-8s %-18s %s" {*}$row]
    }
    set title "Fast step, 0.5 to 10 mA in 100 ns, with and without the positive-feedback devices"
    write_file $root/build/compare/table.rst [list_table $title $header $rows]
    puts "table: build/compare/table.rst"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "compare.tcl" && [file tail [file dirname $argv0]] eq "scripts"} {
    if {[catch {main $argv} failed]} {
        puts stderr "compare: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
