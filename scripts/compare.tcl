# the fast step with and without the positive-feedback devices at the locked corners

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/sim.tcl
source $root/scripts/pool.tcl
source $root/scripts/tables.tcl

set circuits {
    design "Design"
    plain "Without the loops"
    wide "Without the loops, equal supply"
    wide_k05 "Without the loops, equal supply, k = 0.5"
}
set equal_supply_copies {wide wide_k05}
set fixed_gate ibn
set supply_tolerance 0.01
set supply_steps 4
set parallel_runs 3

# the cross-coupled pair of wide_k05, as wide as it was before the late bursts set k = 0.2
set wide_cross_ratio 0.5

# the [[kind]] tables of a TOML file of one-line keys, as a list of dicts
proc read_tables {path kind} {
    set tables {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            if {$inside} {
                lappend tables {}
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "unreadable line in $path: $line"
        }
        regexp {^"([^"]*)"$} $value -> value
        set table [lindex $tables end]
        dict set table $key $value
        lset tables end $table
    }
    return $tables
}

# the least phase margin that the limits file allows, which a plain copy must reach to be judged against
proc stability_limit {path} {
    foreach spec [read_tables $path spec] {
        if {[dict exists $spec name] && [dict get $spec name] eq "phase_margin"} {
            if {![dict exists $spec min] || ![is_number [dict get $spec min]]} {
                error "the row phase_margin in $path has no numeric min"
            }
            return [dict get $spec min]
        }
    }
    error "no row phase_margin in $path"
}

# [[corner]] tables of a limits file as name -> {process vdd temp passives}
proc read_corners {path} {
    set corners [read_tables $path corner]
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
# from its value at the start factor, a proportional step and then secant steps; returns {factor value}
proc secant_match {measure target tolerance steps value {factor 1.0}} {
    foreach number [list $target $value] {
        if {![is_number $number] || $number <= 0} {
            error "$number is no positive number"
        }
    }
    set next [expr {$factor * $target / double($value)}]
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

# the supply current of a plain copy with its fixed tail scaled, each run in a folder of its own
proc scaled_supply {folder header plain overrides name factor} {
    global fixed_gate
    return [amplifier_supply $folder/${name}_[format %.4f $factor] $header \
        [scale_tail $plain ldo_ea $fixed_gate $factor] $overrides]
}

# lowest phase margin of the main loop over the fast range's loads, 0.05 mA to full load
proc phase_margin {folder header cells overrides} {
    set values [cells_run $folder stb $header $cells "$overrides\n.param rng=1"]
    if {![dict exists $values pm_min]} {
        error "no phase margin printed in $folder"
    }
    return [dict get $values pm_min]
}

# the design and its copies without the loops, each with its fast step, as circuit -> figure -> value;
# the plain copy keeps the fixed tail, wide scales it to the design's supply current, and wide_k05 does
# the same with the cross-coupled pair at k = 0.5; cells hold every leaf
proc comparison_run {folder header cells overrides} {
    global fixed_gate supply_tolerance supply_steps wide_cross_ratio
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

    # equal supply by secant steps; the k = 0.5 copy starts from the width that the k = 0.2 copy needed
    set target [amplifier_supply $folder/design_supply $header $design $overrides]
    set plain_supply [amplifier_supply $folder/plain_supply $header $plain $overrides]
    lassign [secant_match [list scaled_supply $folder $header $plain $overrides wide] $target \
        $supply_tolerance $supply_steps $plain_supply] wide_factor wide_supply
    set wide [scale_tail $plain ldo_ea $fixed_gate $wide_factor]
    set plain_k05 [set_cross_ratio $plain $wide_cross_ratio]
    set start_supply [scaled_supply $folder $header $plain_k05 $overrides wide_k05 $wide_factor]
    lassign [secant_match [list scaled_supply $folder $header $plain_k05 $overrides wide_k05] $target \
        $supply_tolerance $supply_steps $start_supply $wide_factor] wide_k05_factor wide_k05_supply
    set wide_k05 [scale_tail $plain_k05 ldo_ea $fixed_gate $wide_k05_factor]

    set figures {}
    foreach circuit {design plain wide wide_k05} supply [list $target $plain_supply $wide_supply $wide_k05_supply] \
        width [list 1 1 $wide_factor $wide_k05_factor] loops {1 0 0 0} {
        set values [cells_run $folder/$circuit step_fast $header [sensed_amplifier [set $circuit] $loops] $overrides]
        dict set figures $circuit width_factor [format %.4g $width]
        dict set figures $circuit cross_ratio [format %.4g [cross_ratio [set $circuit]]]
        dict set figures $circuit supply_ua [format %.4g $supply]
        foreach figure {undershoot overshoot recovery} {
            if {![dict exists $values $figure]} {
                error "no $figure printed in $folder/$circuit"
            }
            dict set figures $circuit $figure [dict get $values $figure]
        }
        if {!$loops} {
            dict set figures $circuit pm_min [phase_margin $folder/${circuit}_stb $header [set $circuit] $overrides]
        }
    }
    return $figures
}

# the equal-supply copy that the advantage rows judge against, "" when none is valid: among the copies
# whose phase margin reaches the limit, the one with the smaller undershoot; it is chosen once a corner
# and serves both edges, so that undershoot and overshoot compare with one circuit
proc reference_copy {figures limit} {
    global equal_supply_copies
    set chosen ""
    foreach circuit $equal_supply_copies {
        foreach figure {pm_min undershoot} {
            if {![dict exists $figures $circuit $figure] || ![is_number [dict get $figures $circuit $figure]]} {
                error "no $figure for $circuit"
            }
        }
        if {[dict get $figures $circuit pm_min] < $limit} {
            continue
        }
        if {$chosen eq "" || [dict get $figures $circuit undershoot] < [dict get $figures $chosen undershoot]} {
            set chosen $circuit
        }
    }
    return $chosen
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

# the design's advantage over each equal-supply copy on both edges, in percent
proc copy_advantages {figures} {
    global equal_supply_copies
    set advantages {}
    foreach circuit $equal_supply_copies {
        foreach figure {undershoot overshoot} {
            dict set advantages $circuit ${figure}_advantage_pct [format %.4g \
                [advantage_pct [dict get $figures design $figure] [dict get $figures $circuit $figure]]]
        }
    }
    return $advantages
}

# circuit -> figure -> value from the compare bench's printed "circuit_figure = value" lines
proc printed_comparison {text} {
    global circuits
    set printed [read_figures $text]
    set figures {}
    foreach circuit [dict keys $circuits] {
        foreach figure {width_factor cross_ratio supply_ua undershoot overshoot recovery pm_min} {
            if {[dict exists $printed ${circuit}_$figure]} {
                dict set figures $circuit $figure [dict get $printed ${circuit}_$figure]
            }
        }
        foreach figure {undershoot overshoot recovery} {
            if {![dict exists $figures $circuit $figure]} {
                error "no ${circuit}_$figure printed"
            }
        }
    }
    return $figures
}

# rows of the table, each circuit a column; a figure that a circuit does not have stays blank
proc comparison_rows {corners results limit} {
    global circuits equal_supply_copies
    set rows {}
    foreach {name corner} $corners {
        set figures [dict get $results $name]
        dict for {circuit values} [copy_advantages $figures] {
            dict for {figure value} $values {
                dict set figures $circuit $figure $value
            }
        }
        set owed {}
        foreach circuit [dict keys $circuits] {
            set owes {width_factor cross_ratio supply_ua undershoot overshoot recovery}
            if {$circuit ne "design"} {
                lappend owes pm_min
            }
            if {$circuit in $equal_supply_copies} {
                lappend owes undershoot_advantage_pct overshoot_advantage_pct
            }
            dict set owed $circuit $owes
        }
        set chosen [reference_copy $figures $limit]
        set label "$name ([dict get $corner vdd] V, [dict get $corner temp] C, passives [dict get $corner passives])"
        foreach {figure about format} {
            width_factor "fixed tail width (times drawn)" %.2f
            cross_ratio "cross-coupled load k" %.2f
            supply_ua "ldo_ea supply at rest (uA)" %.2f
            undershoot "undershoot (mV)" %.1f
            overshoot "overshoot (mV)" %.1f
            recovery "recovery (us)" %.2f
            pm_min "phase margin, 0.05 to 10 mA (deg)" %.1f
            undershoot_advantage_pct "design's undershoot advantage (%)" %.1f
            overshoot_advantage_pct "design's overshoot advantage (%)" %.1f
        } {
            set row [list $label $about]
            set label ""
            foreach circuit [dict keys $circuits] {
                if {$figure ni [dict get $owed $circuit]} {
                    lappend row ""
                } elseif {![dict exists $figures $circuit $figure]} {
                    error "$name: no $figure for $circuit"
                } else {
                    lappend row [format $format [dict get $figures $circuit $figure]]
                }
            }
            lappend rows $row
        }
        set row [list "" "judged against (at least $limit deg)"]
        foreach circuit [dict keys $circuits] {
            lappend row [expr {$circuit ni $equal_supply_copies ? "" : $circuit eq $chosen ? "yes" : "no"}]
        }
        lappend rows $row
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

    set limit [stability_limit $root/signoff/ldo.limits.toml]
    set header [concat [list Corner Figure] [dict values $circuits]]
    set rows [comparison_rows $corners $results $limit]
    foreach row [concat [list $header] $rows] {
        puts [format "%-40s %-36s %-8s %-18s %-32s %s" {*}$row]
    }
    set title "Fast step, 0.5 to 10 mA in 100 ns, with and without the positive-feedback devices"
    write_file $root/build/compare/table.rst [list_table $title $header $rows]
    puts "table: build/compare/table.rst"

    # a corner without a valid copy has no advantage to judge, which fails the run
    foreach name [dict keys $corners] {
        if {[reference_copy [dict get $results $name] $limit] eq ""} {
            puts "$name: FAILED: no equal-supply copy reaches $limit deg of phase margin"
            incr failed
        }
    }
    return $failed
}

if {[info exists argv0] && [file tail $argv0] eq "compare.tcl" && [file tail [file dirname $argv0]] eq "scripts"} {
    if {[catch {main $argv} failed]} {
        puts stderr "compare: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
