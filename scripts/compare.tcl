# the fast step with and without the positive-feedback devices at the locked corners

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/sim.tcl
source $root/scripts/devices.tcl
source $root/scripts/pool.tcl
source $root/scripts/tables.tcl
source $root/benches/pfloop.tcl

set circuits {
    design "Design"
    plain "Without the loops"
    wide "Without the loops, tail widened"
}
set balance_load 0.5e-3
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

# the idle tail currents of one amplifier netlist at the corner, fast range at the step's resting load
proc balance {folder settings amplifier} {
    global root balance_load fixed_gate added_gates
    file mkdir $folder
    spiceinit $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    lassign [sense_tails $amplifier ldo_ea [list $fixed_gate] fixed_sense] sensed fixed
    lassign [sense_tails $sensed ldo_ea $added_gates added_sense] sensed added
    if {![llength $fixed]} {
        error "no fixed tail on the tail net in $folder"
    }
    write_file $folder/ldo_ea_sensed.spice $sensed
    set swaps [list $root/build/netlist/ldo_ea.spice $folder/ldo_ea_sensed.spice]
    lassign [idle_tails $folder balance [condition_header $settings] [leaf_netlists $swaps] \
        [read_file $root/spice/ldo_loop.spice] [read_file $root/benches/sources.spice] \
        [dict get $settings vin] 1 $balance_load $fixed $added] fixed_ua added_ua
    return [expr {$fixed_ua + $added_ua}]
}

proc fast_step {folder settings amplifier} {
    global root
    file mkdir $folder
    write_file $folder/ldo_ea.spice $amplifier
    dict set settings swaps [list $root/build/netlist/ldo_ea.spice $folder/ldo_ea.spice]
    return [run_bench step_fast $settings $folder/step_fast]
}

# one corner, three circuits, written as "circuit figure value" lines
proc corner_run {name corner} {
    global root fixed_gate
    set folder $root/build/compare/$name
    file delete -force $folder
    file mkdir $folder
    set settings [dict create corner [dict get $corner process] passives [dict get $corner passives] \
        temp [dict get $corner temp] vin [dict get $corner vdd] rng 1]

    # copies of the built amplifier, each kept in the run's folder
    set design [join_continuations [read_file $root/build/netlist/ldo_ea.spice]]
    lassign [plain_amplifier $design] plain

    set target [balance $folder/design $settings $design]
    set plain_tail [balance $folder/plain $settings $plain]

    # the fixed tail widened until it carries the design's idle tail within 1%
    set factor [expr {$target / $plain_tail}]
    for {set attempt 1} {1} {incr attempt} {
        set wide [scale_tail $plain ldo_ea $fixed_gate $factor]
        set wide_tail [balance $folder/wide $settings $wide]
        if {abs($wide_tail / $target - 1) <= 0.01} {
            break
        }
        if {$attempt == 4} {
            error "$name: the widened tail carries $wide_tail uA against $target uA after $attempt attempts"
        }
        set factor [expr {$factor * $target / $wide_tail}]
    }

    set lines {}
    foreach circuit {design plain wide} tail [list $target $plain_tail $wide_tail] width [list 1 1 $factor] {
        set values [fast_step $folder/$circuit $settings [set $circuit]]
        lappend lines "$circuit width_factor [format %.4g $width]" "$circuit idle_tail_ua [format %.4g $tail]"
        foreach figure {undershoot overshoot recovery} {
            lappend lines "$circuit $figure [dict get $values $figure]"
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
            idle_tail_ua "idle tail (uA)" %.2f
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

if {[info exists argv0] && [file tail $argv0] eq "compare.tcl"} {
    if {[catch {main $argv} failed]} {
        puts stderr "compare: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
