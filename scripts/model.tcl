# behavioural model: block simulations, the fitted parameter file, and the model's and the transistors' fast step
# tclsh scripts/model.tcl ?-corner tt?

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/sim.tcl
source $root/scripts/compare.tcl

set ranges {slow 0 fast 1}

# fast step of benches/step_fast.sp: load in A at each time in s, and the edges it judges
set step_load {0 0.5e-3 20e-6 0.5e-3 20.1e-6 10e-3 30e-6 10e-3 30.1e-6 0.5e-3 36e-6 0.5e-3}
set step_edges {20e-6 30e-6}
set level_window 1e-6
set edge_window 5e-6

# readout: one column-load pulse in every row of a sensor read at 4 us a row
set readout_pulses 1000
set readout_width 1e-6
set readout_period 4e-6
set readout_edge 100e-9
set readout_start 20e-6
set readout_base 0.5e-3
set readout_peak 10e-3
set readout_target 1.400

set record_interval_step 0.5e-9
set record_interval_readout 20e-9

# printed name suffix and scale from SI of each scalar parameter
set parameter_units {
    amp_gm {us 1e6}
    amp_gain {vv 1}
    amp_pole {mhz 1e-6}
    amp_cin {pf 1e12}
    amp_cout {pf 1e12}
    amp_offset {mv 1e3}
    class_a_push {ua 1e6}
    class_a_pull {ua 1e6}
    push_rise {ns 1e9}
    push_seed {na 1e9}
    push_fall {ns 1e9}
    pull_rise {ns 1e9}
    pull_seed {na 1e9}
    pull_fall {ns 1e9}
    ground_current {ua 1e6}
    preload_current {ua 1e6}
    amp_hold {v 1}
    miller_cc {pf 1e12}
    miller_cd {pf 1e12}
    miller_rz {kohm 1e-3}
    divider_top {kohm 1e-3}
    divider_bottom {kohm 1e-3}
    divider_cff {pf 1e12}
    divider_cout {pf 1e12}
    divider_cfb {pf 1e12}
    load_cap {pf 1e12}
    wire_pg {pf 1e12}
    wire_vout {pf 1e12}
    wire_fb {pf 1e12}
}

# a bench deck on the run's own models and cells: the project's leaf netlists are dropped from its includes
proc block_deck {folder bench header cells overrides} {
    global root leaf_cells
    write_file $folder/no_cells.spice ""
    set swaps {}
    foreach cell $leaf_cells {
        dict set swaps $root/build/netlist/$cell.spice $folder/no_cells.spice
    }
    set deck [expand_deck [read_file $root/benches/$bench.sp] $swaps]
    regsub {\n\.end\s*$} $deck "" deck
    set lines [split $deck \n]
    return "[lindex $lines 0]\n$header\n$cells\n[join [lrange $lines 1 end] \n]\n$overrides\n.end\n"
}

# runs a deck in the folder and returns its log; a failed run or an ngspice error line is an error
proc run_spice {folder name text} {
    write_file $folder/$name.sp $text
    if {![file exists $folder/.spiceinit]} {
        spiceinit $folder
    }
    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set log [read_file $folder/$name.log]
    set bad [run_errors $log]
    if {$status || [llength $bad]} {
        error "ngspice failed in $name: [lindex [concat $bad [list $message]] 0]; see $folder/$name.log"
    }
    return $log
}

proc block_figures {folder name bench header cells overrides wanted} {
    set log [run_spice $folder $name [block_deck $folder $bench $header $cells $overrides]]
    return [bench_values $log $wanted]
}

# {step count} of a uniform grid from zero, from "name = step count ..." in a log
proc printed_grid {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(.*)\$" $text -> words] || ![llength $words]} {
        error "no $name grid printed"
    }
    if {![numeric_words $words [llength $words]]} {
        error "$name grid has no numeric value: $words"
    }
    return $words
}

# pass current in A on a V_SG by V_SD grid, from ngspice's wrdata of a nested dc sweep with V_SG inner
proc pass_table {text vsg_step vsg_count vsd_count} {
    set currents {}
    set row 0
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![numeric_words $words 2]} {
            error "unreadable pass table line: $line"
        }
        lassign $words vsg current
        set expected [expr {($row % $vsg_count) * $vsg_step}]
        if {abs($vsg - $expected) > 1e-6} {
            error "pass table row $row is at $vsg V, expected $expected V"
        }
        lappend currents $current
        incr row
    }
    if {$row != $vsg_count * $vsd_count} {
        error "pass table has $row rows, expected [expr {$vsg_count * $vsd_count}]"
    }
    set table {}
    for {set gate 0} {$gate < $vsg_count} {incr gate} {
        set columns {}
        for {set drain 0} {$drain < $vsd_count} {incr drain} {
            lappend columns [lindex $currents [expr {$drain * $vsg_count + $gate}]]
        }
        lappend table $columns
    }
    return $table
}

# {vsg gate_total gate_drain drain_total} rows of the printed pass capacitances, on a uniform grid from zero
proc pass_capacitances {text} {
    set rows {}
    foreach line [split $text \n] {
        if {![regexp {^\s*pass_cap\s+(.*)$} $line -> words]} {
            continue
        }
        set words [regexp -all -inline {\S+} $words]
        if {![numeric_words $words 4]} {
            error "unreadable pass capacitance line: $line"
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        error "fewer than two pass capacitance rows printed"
    }
    set step [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
    set index 0
    foreach row $rows {
        if {$step <= 0 || abs([lindex $row 0] - $index * $step) > 1e-6} {
            error "pass capacitances are not on a uniform grid from zero at [lindex $row 0] V"
        }
        incr index
    }
    return [list $step $rows]
}

# capacitors of the hand-written loop netlist by the net that they load: pg, vout_pass, fb_amp
proc wire_loads {text} {
    set loads {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*c_wire_\w+\s+(\S+)\s+gnd\s+(\S+)\s*$} $line -> net value]} {
            if {![regexp -nocase {^([0-9.eE+-]+)(f|p)?$} $value -> number unit]} {
                error "unreadable wire load: $line"
            }
            set scale [expr {[string tolower $unit] eq "p" ? 1e-12 : ($unit eq "" ? 1 : 1e-15)}]
            dict set loads $net [expr {$number * $scale}]
        }
    }
    foreach net {pg vout_pass fb_amp} {
        if {![dict exists $loads $net]} {
            error "no wire load on $net"
        }
    }
    return $loads
}

# the model's integration step in s, as ldo_model.sv declares it
proc model_step {} {
    global root
    if {![regexp {localparam\s+real\s+STEP_NS\s*=\s*([^;\s]+)\s*;} [read_file $root/model/ldo_model.sv] -> step]
            || ![is_number $step] || $step <= 0} {
        error "no STEP_NS in model/ldo_model.sv"
    }
    return [expr {$step * 1e-9}]
}

# pg current in A at each point of a dc sweep of the error from zero, one way (sign 1 up, -1 down)
proc tail_sweep {text step count sign} {
    set currents {}
    set index 0
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![numeric_words $words 2]} {
            error "unreadable tail sweep line: $line"
        }
        lassign $words error current
        set expected [expr {$sign * $index * $step}]
        if {abs($error - $expected) > 1e-6} {
            error "tail sweep row $index is at $error V, expected $expected V"
        }
        lappend currents $current
        incr index
    }
    if {$index != $count} {
        error "tail sweep has $index rows, expected $count"
    }
    return $currents
}

# {time error current} rows of a transient in ngspice's wrdata columns, in rising time
proc tail_record {text} {
    set rows {}
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![numeric_words $words 4]} {
            error "unreadable tail step line: $line"
        }
        lassign $words time error - current
        if {[llength $rows] && $time < [lindex $rows end 0]} {
            error "tail step goes back in time at $time s"
        }
        lappend rows [list $time $error $current]
    }
    if {[llength $rows] < 100} {
        error "tail step has [llength $rows] rows"
    }
    return $rows
}

# the class-A and added-tail readings of benches/model_tails.sp, its files renamed for the range
proc tail_readings {folder log range} {
    lassign [printed_grid $log tails_grid] step count
    set steps [printed_grid $log tails_steps]
    if {[llength $steps] != 4} {
        error "tails_steps needs four times: $steps"
    }
    set readings [dict create step $step push_steps [lrange $steps 0 1] pull_steps [lrange $steps 2 3]]
    foreach state {on off} {
        foreach {tail sign} {push 1 pull -1} {
            set path $folder/tails_${tail}_$state.txt
            dict set readings ${tail}_$state [tail_sweep [read_file $path] $step $count $sign]
            file rename -force $path $folder/tails_${tail}_${state}_$range.txt
        }
        set path $folder/tails_step_$state.txt
        dict set readings step_$state [tail_record [read_file $path]]
        file rename -force $path $folder/tails_step_${state}_$range.txt
    }
    return $readings
}

# every block simulation at the corner; returns the raw figures and the pass tables
proc block_simulations {folder header cells vdd} {
    global root ranges
    set figures {}
    foreach {name rng} $ranges {
        set values [block_figures $folder model_ea_$name model_ea $header $cells ".param vdd=$vdd rng=$rng" \
            {amp_offset_v amp_pg_hold_v ibn_ua preload_ua supply_ua ibias_pin_ua amp_gm_s amp_pole_hz amp_cin_f
                amp_gout_s amp_cout_f}]
        dict set figures $name $values
        set log [run_spice $folder model_tails_$name [block_deck $folder model_tails $header $cells \
            ".param vdd=$vdd rng=$rng ibn_ua=[dict get $values ibn_ua]"]]
        dict set figures $name tails [tail_readings $folder $log $name]
    }
    dict set figures miller [block_figures $folder block_miller block_miller $header $cells ".param vdd=$vdd" \
        {cc_pf cd_pf rz_kohm}]
    dict set figures passives [block_figures $folder model_passives model_passives $header $cells ".param vdd=$vdd" \
        {divider_top_ohm divider_bottom_ohm divider_cff_f divider_cout_f divider_cfb_f load_cap_f}]

    set log [run_spice $folder model_pass [block_deck $folder model_pass $header $cells ".param vdd=$vdd"]]
    lassign [printed_grid $log pass_grid] vsg_step vsg_count vsd_step vsd_count
    dict set figures pass [dict create vsg_step $vsg_step vsd_step $vsd_step \
        table [pass_table [read_file $folder/pass_table.txt] $vsg_step $vsg_count $vsd_count] \
        caps [pass_capacitances $log]]
    dict set figures wires [wire_loads [read_file $root/spice/ldo_loop.spice]]
    return $figures
}

# an added tail's current at pg over the error grid, with the tails less without them, in its own
# direction; what little it takes against that direction near balance is read as none
proc tail_levels {on off sign name} {
    set levels {}
    foreach with $on without $off {
        lappend levels [expr {$sign * ($with - $without)}]
    }
    set peak [lindex $levels end]
    if {!($peak > 0)} {
        error "the $name tail adds no current at pg at the end of its sweep"
    }
    set kept {}
    foreach level $levels {
        if {$level < -0.05 * $peak} {
            error "the $name tail's current at pg is [format %.3g $level] A, against its own direction"
        }
        lappend kept [expr {$level > 0 ? $level : 0.0}]
    }
    return $kept
}

# static levels of both tails in each range, on their grid
proc tail_tables {figures} {
    global ranges
    set tables {}
    foreach {name rng} $ranges {
        set readings [dict get $figures $name tails]
        foreach {tail sign} {push 1 pull -1} {
            dict set tables $name $tail [tail_levels [dict get $readings ${tail}_on] [dict get $readings ${tail}_off] \
                $sign "$name-range $tail"]
        }
        if {[dict exists $tables step] && [dict get $tables step] != [dict get $readings step]} {
            error "the tail grids of the two ranges differ"
        }
        dict set tables step [dict get $readings step]
    }
    return $tables
}

# linear on a grid from zero, held at its ends, as tail_level in ldo_model.sv
proc grid_value {values step at} {
    set count [llength $values]
    set position [expr {min(max($at / $step, 0.0), $count - 1.0)}]
    set low [expr {$position >= $count - 1 ? $count - 2 : int(floor($position))}]
    set first [lindex $values $low]
    return [expr {$first + ($position - $low) * ([lindex $values $low+1] - $first)}]
}

# the error at every model step after a start, linear between the record's rows
proc sampled_errors {rows from to step} {
    set errors {}
    set index 0
    set last [expr {[llength $rows] - 1}]
    for {set count 1} {$from + $count * $step <= $to} {incr count} {
        set at [expr {$from + $count * $step}]
        while {$index < $last - 1 && [lindex $rows $index+1 0] < $at} {
            incr index
        }
        lassign [lindex $rows $index] early_time early_error
        lassign [lindex $rows $index+1] late_time late_error
        set share [expr {$late_time > $early_time ? ($at - $early_time) / ($late_time - $early_time) : 1.0}]
        lappend errors [expr {$early_error + min(max($share, 0.0), 1.0) * ($late_error - $early_error)}]
    }
    return $errors
}

# the pair's error behind its pole from a start value, and the tail's static level there, at each model
# step, as ldo_model.sv advances them; returns {levels last_pair_error}
proc pair_levels {errors pair pole step levels grid_step sign} {
    set gain [expr {2 * acos(-1) * $pole * $step}]
    set result {}
    foreach error $errors {
        set pair [expr {$pair + ($error - $pair) * $gain}]
        lappend result [grid_value $levels $grid_step [expr {$sign * $pair}]]
    }
    return [list $result $pair]
}

# time after the start at which the tail's current, advanced as tail_next in ldo_model.sv over the given
# static levels, first reaches a target from below (rising 1) or from above (rising 0); -1 if not within
# the limit
proc tail_crossing {levels current fixed rise seed fall step target rising limit} {
    set decay [expr {exp(-$step / $fall)}]
    set count 0
    set last [expr {min([llength $levels], int(floor($limit / $step + 1e-6)))}]
    foreach level [lrange $levels 0 $last-1] {
        incr count
        if {$current < $level} {
            set current [expr {min($current + ($current + $seed) * ($level - $current) / ($level + $fixed) / $rise * $step, \
                $level)}]
        } else {
            set current [expr {$level + ($current - $level) * $decay}]
        }
        if {$rising ? $current >= $target : $current <= $target} {
            return [expr {$count * $step}]
        }
    }
    return -1
}

# first time from a start at which a series reaches a target from below (rising 1) or above, linear
# between points; -1 if never
proc series_crossing {times values from target rising} {
    set previous ""
    foreach time $times value $values {
        if {$time < $from} {
            continue
        }
        if {$rising ? $value >= $target : $value <= $target} {
            if {$previous eq ""} {
                return $time
            }
            lassign $previous early_time early_value
            return [expr {$early_time + double($target - $early_value) / ($value - $early_value) * ($time - $early_time)}]
        }
        set previous [list $time $value]
    }
    return -1
}

# the tail's current at pg over a step's record, with the tails less without them, in its own direction
proc step_share {on off sign} {
    set times {}
    set shares {}
    set index 0
    set last [expr {[llength $off] - 1}]
    foreach row $on {
        lassign $row time - current
        while {$index < $last - 1 && [lindex $off $index+1 0] < $time} {
            incr index
        }
        lassign [lindex $off $index] early_time - early_current
        lassign [lindex $off $index+1] late_time - late_current
        set share [expr {$late_time > $early_time ? min(max(($time - $early_time) / ($late_time - $early_time), 0.0), 1.0) : 1.0}]
        lappend times $time
        lappend shares [expr {$sign * ($current - $early_current - $share * ($late_current - $early_current))}]
    }
    return [list $times $shares]
}

# the value between two bounds, bisected on a log scale, at which a test turns true going upwards
proc bisect_log {low high count test} {
    set low [expr {log($low)}]
    set high [expr {log($high)}]
    for {set index 0} {$index < $count} {incr index} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$test [expr {exp($middle)}]]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {exp(0.5 * ($low + $high))}]
}

# true when a tail from zero reaches 10% of its level by the measured time
proc tail_early {levels fixed step level early rise seed} {
    expr {[tail_crossing $levels 0.0 $fixed $rise $seed 1e-6 $step [expr {0.1 * $level}] 1 $early] >= 0}
}

proc tail_seed {levels fixed step level early rise} {
    bisect_log 1e-15 $level 24 [list tail_early $levels $fixed $step $level $early $rise]
}

# true when a tail, its seed fitted to the 10% time, has not reached 90% of its level by the measured time
proc tail_late {levels fixed step level early late rise} {
    set seed [tail_seed $levels $fixed $step $level $early $rise]
    expr {[tail_crossing $levels 0.0 $fixed $rise $seed 1e-6 $step [expr {0.9 * $level}] 1 $late] < 0}
}

# true when a tail has not fallen to half its level by the measured time
proc tail_slow_fall {levels level fixed rise seed step half fall} {
    expr {[tail_crossing $levels $level $fixed $rise $seed $fall $step [expr {0.5 * $level}] 0 $half] < 0}
}

# rise time constant, seed and fall time constant of an added tail from its step in the block, with the
# model's own equations replayed on the same input: the seed sets when its current reaches 10% of the
# settled level, the rise time constant how long it takes from there to 90%, and the fall time constant
# when it is back to half after the error returns
proc tail_dynamics {readings tail levels fixed pole step} {
    set sign [dict get {push 1 pull -1} $tail]
    lassign [dict get $readings ${tail}_steps] start release
    set on [dict get $readings step_on]
    lassign [step_share $on [dict get $readings step_off] $sign] times shares

    # settled level over the last 100 ns of the step, and the measured crossing times
    set total 0.0
    set count 0
    foreach time $times share $shares {
        if {$time >= $release - 100e-9 && $time <= $release} {
            set total [expr {$total + $share}]
            incr count
        }
    }
    if {!$count || !($total > 0)} {
        error "the $tail tail carries no current before its release"
    }
    set settled [expr {$total / $count}]
    set measured {}
    foreach {name from fraction rising} [list early $start 0.1 1 late $start 0.9 1 half $release 0.5 0] {
        set time [series_crossing $times $shares $from [expr {$fraction * $settled}] $rising]
        if {$time < 0} {
            error "the $tail tail's step never crosses [expr {round(100 * $fraction)}]% of its level"
        }
        dict set measured $name [expr {$time - $from}]
    }

    # static levels that the model's tail sees through the pair's pole, on the step and after it
    set grid_step [dict get $readings step]
    lassign [pair_levels [sampled_errors $on $start $release $step] 0.0 $pole $step $levels $grid_step $sign] \
        rising_levels pair
    set level [lindex $rising_levels end]
    set falling_levels [lindex [pair_levels [sampled_errors $on $release [expr {$release + 300e-9}] $step] $pair \
        $pole $step $levels $grid_step $sign] 0]

    set early [dict get $measured early]
    set rise [bisect_log $step 1e-6 24 [list tail_late $rising_levels $fixed $step $level $early \
        [dict get $measured late]]]
    set seed [tail_seed $rising_levels $fixed $step $level $early $rise]
    set fall [bisect_log $step 1e-6 24 [list tail_slow_fall $falling_levels $level $fixed $rise $seed $step \
        [dict get $measured half]]]
    return [list $rise $seed $fall]
}

# the model's scalar parameters in SI units from the block figures
proc fit_parameters {figures} {
    global ranges
    set tables [tail_tables $figures]
    set step [model_step]
    set passives [dict get $figures passives]
    set divider_total [expr {[dict get $passives divider_top_ohm] + [dict get $passives divider_bottom_ohm]}]
    set parameters {}
    foreach {name rng} $ranges {
        set amp [dict get $figures $name]
        if {[dict get $amp amp_gout_s] <= 0} {
            error "the amplifier's output conductance [dict get $amp amp_gout_s] S in the $name range is not positive"
        }
        dict set parameters amp_gm_$name [dict get $amp amp_gm_s]
        dict set parameters amp_gain_$name [expr {[dict get $amp amp_gm_s] / [dict get $amp amp_gout_s]}]
        dict set parameters amp_pole_$name [dict get $amp amp_pole_hz]
        dict set parameters amp_cin_$name [dict get $amp amp_cin_f]
        dict set parameters amp_cout_$name [dict get $amp amp_cout_f]
        dict set parameters amp_offset_$name [dict get $amp amp_offset_v]

        # class-A stage at the end of the sweep without the added tails, and each tail's dynamics
        set readings [dict get $amp tails]
        foreach {tail sign} {push 1 pull -1} {
            set limit [expr {$sign * [lindex [dict get $readings ${tail}_off] end]}]
            if {!($limit > 0)} {
                error "the class-A stage's $tail current in the $name range is not positive"
            }
            dict set parameters class_a_${tail}_$name $limit
        }
        foreach tail {push pull} {
            lassign [tail_dynamics $readings $tail [dict get $tables $name $tail] \
                [dict get $parameters class_a_${tail}_$name] [dict get $amp amp_pole_hz] $step] rise seed fall
            dict set parameters ${tail}_rise_$name $rise
            dict set parameters ${tail}_seed_$name $seed
            dict set parameters ${tail}_fall_$name $fall
        }

        # supply, bias pin and preload currents, and the divider at 1.4 V
        dict set parameters ground_current_$name [expr {1e-6 * ([dict get $amp supply_ua] \
            + [dict get $amp ibias_pin_ua] + [dict get $amp preload_ua]) + 1.4 / $divider_total}]
        dict set parameters preload_current_$name [expr {1e-6 * [dict get $amp preload_ua]}]
    }
    dict set parameters amp_hold [dict get $figures fast amp_pg_hold_v]
    set miller [dict get $figures miller]
    dict set parameters miller_cc [expr {1e-12 * [dict get $miller cc_pf]}]
    dict set parameters miller_cd [expr {1e-12 * [dict get $miller cd_pf]}]
    dict set parameters miller_rz [expr {1e3 * [dict get $miller rz_kohm]}]
    foreach {parameter figure} {divider_top divider_top_ohm divider_bottom divider_bottom_ohm divider_cff divider_cff_f
            divider_cout divider_cout_f divider_cfb divider_cfb_f load_cap load_cap_f} {
        dict set parameters $parameter [dict get $passives $figure]
    }
    set wires [dict get $figures wires]
    dict set parameters wire_pg [dict get $wires pg]
    dict set parameters wire_vout [dict get $wires vout_pass]
    dict set parameters wire_fb [dict get $wires fb_amp]
    return $parameters
}

# the parameter file that ldo_model.sv reads
proc parameter_text {about parameters pass tails} {
    set lines [list "# $about"]
    dict for {name value} $parameters {
        lappend lines [format "%s = %.9e" $name $value]
    }
    set table [dict get $pass table]
    lappend lines [format "pass_grid = %.9e %d %.9e %d" [dict get $pass vsg_step] [llength $table] \
        [dict get $pass vsd_step] [llength [lindex $table 0]]]
    set gate 0
    foreach columns $table {
        set drain 0
        foreach current $columns {
            lappend lines [format "pass_current %d %d = %.9e" $gate $drain $current]
            incr drain
        }
        incr gate
    }
    set count [llength [dict get $tails slow push]]
    lappend lines [format "tail_grid = %.9e %d" [dict get $tails step] $count]
    foreach {name side} {slow 0 fast 1} {
        foreach tail {push pull} {
            if {[llength [dict get $tails $name $tail]] != $count} {
                error "the $name-range $tail levels differ in length from the grid"
            }
            set index 0
            foreach level [dict get $tails $name $tail] {
                lappend lines [format "%s_level %d %d = %.9e" $tail $side $index $level]
                incr index
            }
        }
    }
    lassign [dict get $pass caps] cap_step rows
    lappend lines [format "cap_grid = %.9e %d" $cap_step [llength $rows]]
    set index 0
    foreach row $rows {
        lappend lines [format "pass_cap %d = %.9e %.9e %.9e" $index {*}[lrange $row 1 end]]
        incr index
    }
    return "[join $lines \n]\n"
}

# printed scalars in engineering units, one name = value a line
proc parameter_figures {parameters} {
    global parameter_units
    set figures {}
    dict for {name value} $parameters {
        set base [regsub {_(slow|fast)$} $name ""]
        if {![dict exists $parameter_units $base]} {
            error "no unit for parameter $name"
        }
        lassign [dict get $parameter_units $base] label scale
        lappend figures ${name}_$label [format %.6g [expr {$value * $scale}]]
    }
    return $figures
}

# the model and its bench built with verilator in the folder
proc build_model {folder} {
    global root
    set status [catch {exec verilator --binary --timing -j 1 -Wall --top-module ldo_model_bench \
        -Mdir $folder/verilated -o ldo_model_bench $root/model/ldo_model.sv $root/model/ldo_model_bench.sv \
        > $folder/verilator.log 2>@1} message]
    set binary $folder/verilated/ldo_model_bench
    if {$status || ![file executable $binary]} {
        error "verilator failed: see $folder/verilator.log"
    }
    return $binary
}

# stimulus rows "time load vin vref range" from {time load} pairs at fixed vin, vref and range
proc stimulus_text {points vin vref rng} {
    set lines {}
    foreach {time load} $points {
        lappend lines [format "%.9e %.9e %.6f %.6f %d" $time $load $vin $vref $rng]
    }
    return "[join $lines \n]\n"
}

# runs the model on a stimulus and returns the record's rows {time mean min max pg}
proc run_model {binary folder name parameters stimulus interval} {
    write_file $folder/$name.stimulus $stimulus
    set status [catch {exec $binary +ldo_parameters=$parameters +stimulus=$folder/$name.stimulus \
        +record=$folder/$name.record +interval=$interval > $folder/$name.log 2>@1} message]
    if {$status} {
        error "model run $name failed: [lindex [split [string trim [read_file $folder/$name.log]] \n] 0]"
    }
    return [read_record [read_file $folder/$name.record]]
}

proc read_record {text} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "time,vout_mean,vout_min,vout_max,pg"} {
        error "model record has no header"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [split $line ,]
        if {![numeric_words $row 5]} {
            error "unreadable model record line: $line"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "model record has fewer than two rows"
    }
    return $rows
}

# record rows are uniform intervals, each ending at its time; index of the first interval ending after a time
proc record_index {rows at} {
    set first [lindex $rows 0 0]
    set interval [expr {[lindex $rows 1 0] - $first}]
    set index [expr {int(ceil(($at - $first) / $interval - 1e-6)) + 1}]
    return [expr {max($index, 0)}]
}

# mean of vout over the intervals within a window
proc window_level {rows from to} {
    set last [expr {min([record_index $rows $to] - 1, [llength $rows] - 1)}]
    set first [record_index $rows $from]
    if {$last < $first} {
        error "no record between $from and $to s"
    }
    set total 0.0
    for {set index $first} {$index <= $last} {incr index} {
        set total [expr {$total + [lindex $rows $index 1]}]
    }
    return [expr {$total / ($last - $first + 1)}]
}

# lowest (side low) or highest (side high) vout over the intervals that overlap a window
proc window_extreme {rows from to side} {
    set first [expr {max([record_index $rows $from], 0)}]
    set last [expr {min([record_index $rows $to], [llength $rows] - 1)}]
    if {$last < $first} {
        error "no record between $from and $to s"
    }
    lassign [dict get {low {2 min} high {3 max}} $side] column pick
    set extreme [lindex $rows $first $column]
    for {set index $first} {$index <= $last} {incr index} {
        set extreme [tcl::mathfunc::$pick $extreme [lindex $rows $index $column]]
    }
    return $extreme
}

# largest fall below and largest rise above the level settled before each edge, in mV, as the
# fast-step bench measures undershoot and overshoot
proc excursions_mv {rows edges} {
    global level_window edge_window
    set under 0.0
    set over 0.0
    foreach edge $edges {
        set level [window_level $rows [expr {$edge - $level_window}] $edge]
        set after [expr {$edge + $edge_window}]
        set under [expr {max($under, $level - [window_extreme $rows $edge $after low])}]
        set over [expr {max($over, [window_extreme $rows $edge $after high] - $level)}]
    }
    return [list [expr {1000 * $under}] [expr {1000 * $over}]]
}

# load points of the readout record
proc readout_load {} {
    global readout_pulses readout_width readout_period readout_edge readout_start readout_base readout_peak
    set points [list 0 $readout_base]
    for {set pulse 0} {$pulse < $readout_pulses} {incr pulse} {
        set rise [expr {$readout_start + $pulse * $readout_period}]
        lappend points $rise $readout_base [expr {$rise + $readout_edge}] $readout_peak \
            [expr {$rise + $readout_edge + $readout_width}] $readout_peak \
            [expr {$rise + 2 * $readout_edge + $readout_width}] $readout_base
    }
    lappend points [expr {$readout_start + $readout_pulses * $readout_period}] $readout_base
    return $points
}

# each pulse's dip in mV (the larger of its rise and its release), the worst dip, and the worst settled
# error in mV; levels are taken over the last 0.5 us before a rise and the last 0.3 us before a release
proc readout_figures {rows pulses start width period edge target} {
    set dips {}
    set worst 0.0
    set settled 0.0
    for {set pulse 0} {$pulse < $pulses} {incr pulse} {
        set rise [expr {$start + $pulse * $period}]
        set release [expr {$rise + $edge + $width}]
        set next [expr {$rise + $period}]
        set low_level [window_level $rows [expr {$rise - 0.5e-6}] $rise]
        set high_level [window_level $rows [expr {$release - 0.3e-6}] $release]
        set dip [expr {max($low_level - [window_extreme $rows $rise $release low], \
            $high_level - [window_extreme $rows $release $next low], 0)}]
        lappend dips [expr {1000 * $dip}]
        set worst [expr {max($worst, 1000 * $dip)}]
        set settled [expr {max($settled, abs($low_level - $target), abs($high_level - $target))}]
    }
    return [list $dips $worst [expr {1000 * $settled}]]
}

# the fast-step bench on the run's cells, with vout written out; returns its undershoot and waveform
proc transistor_step {folder header cells vdd} {
    set deck [block_deck $folder step_fast $header $cells ".param vdd=$vdd rng=1"]
    if {![regsub -line {^tran .*$} $deck "&\nwrdata step_transistors.txt v(vout)" deck]} {
        error "no tran line in the fast-step bench"
    }
    set log [run_spice $folder step_transistors $deck]
    set values [bench_values $log {undershoot overshoot}]
    set samples {}
    foreach line [split [string trim [read_file $folder/step_transistors.txt]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![numeric_words $words 2]} {
            error "unreadable transistor waveform line: $line"
        }
        lappend samples $words
    }
    return [list [dict get $values undershoot] [dict get $values overshoot] $samples]
}

proc error_pct {model transistors} {
    if {![is_number $model] || ![is_number $transistors] || $transistors <= 0} {
        error "no excursion to compare: model $model, transistors $transistors"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

proc csv_text {header rows} {
    set lines [list $header]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    return "[join $lines \n]\n"
}

# blocks, fit, model step and transistor step in the folder; returns the figures as name value pairs
proc model_check {folder header cells vdd about} {
    global step_load step_edges record_interval_step
    set figures [block_simulations $folder $header $cells $vdd]
    set parameters [fit_parameters $figures]
    write_file $folder/ldo_model.par [parameter_text $about $parameters [dict get $figures pass] [tail_tables $figures]]

    set binary [build_model $folder]
    set rows [run_model $binary $folder step_model $folder/ldo_model.par \
        [stimulus_text $step_load $vdd 0.7 1] $record_interval_step]
    lassign [excursions_mv $rows $step_edges] model_mv model_over_mv
    lassign [transistor_step $folder $header $cells $vdd] transistors_mv transistors_over_mv samples

    write_file $folder/step_model.csv [csv_text "time_s,vout_v" [lmap row $rows {lrange $row 0 1}]]
    write_file $folder/step_transistors.csv [csv_text "time_s,vout_v" $samples]
    set result [parameter_figures $parameters]
    lappend result undershoot_model_mv [format %.6g $model_mv] undershoot_transistors_mv $transistors_mv \
        model_err_pct [format %.4g [error_pct $model_mv $transistors_mv]] \
        overshoot_model_mv [format %.6g $model_over_mv] overshoot_transistors_mv $transistors_over_mv \
        model_overshoot_err_pct [format %.4g [error_pct $model_over_mv $transistors_over_mv]]
    return [list $result $binary]
}

proc model_main {arguments} {
    global root readout_pulses readout_width readout_period readout_edge readout_start readout_target \
        record_interval_readout
    set name tt
    foreach {option value} $arguments {
        if {$option ne "-corner"} {
            error "unknown option $option"
        }
        set name $value
    }
    set corners [read_corners $root/signoff/ldo.limits.toml]
    if {![dict exists $corners $name]} {
        error "no corner $name in signoff/ldo.limits.toml"
    }
    set corner [dict get $corners $name]
    set vdd [dict get $corner vdd]
    set folder $root/build/model/$name
    file delete -force $folder
    file mkdir $folder
    spiceinit $folder

    set started [clock milliseconds]
    set header [corner_header [dict get $corner process] [dict get $corner passives] [dict get $corner temp] $vdd]
    set cells [leaf_netlists [extracted_swaps]]
    set about "fitted at $name ([dict get $corner process], $vdd V, [dict get $corner temp] C,\
        passives [dict get $corner passives]) from block simulations with the drawn leaves extracted"
    lassign [model_check $folder $header $cells $vdd $about] figures binary
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set rows [run_model $binary $folder readout $folder/ldo_model.par [stimulus_text [readout_load] $vdd 0.7 1] \
        $record_interval_readout]
    lassign [readout_figures $rows $readout_pulses $readout_start $readout_width $readout_period $readout_edge \
        $readout_target] dips worst settled
    set pulse_rows {}
    foreach dip $dips {
        lappend pulse_rows [list [expr {[llength $pulse_rows] + 1}] [format %.4f $dip]]
    }
    write_file $folder/readout.csv [csv_text "pulse,dip_mv" $pulse_rows]
    lappend figures readout_pulses $readout_pulses readout_width_us [expr {$readout_width * 1e6}] \
        readout_period_us [expr {$readout_period * 1e6}] readout_worst_dip_mv [format %.4g $worst] \
        readout_settled_err_mv [format %.4g $settled]

    set lines {}
    foreach {figure value} $figures {
        lappend lines "$figure = $value"
    }
    write_file $folder/figures.txt "[join $lines \n]\n"
    puts [join $lines \n]
    puts "check time: [format %.1f $seconds] s"
    puts "files: build/model/$name/figures.txt, step_model.csv, step_transistors.csv, readout.csv"
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl" && [file tail [file dirname $argv0]] eq "scripts"} {
    if {[catch {model_main $argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
