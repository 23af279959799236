# runs benches at one condition with ngspice, one folder a bench, and prints their figures
# tclsh scripts/sim.tcl ?-corner tt? ?-temp 27? ?-vin 1.80? ?-range fast? ?-passives typical? ?-seed 0? ?-view schematic?
#     ?-mismatch dc? ?-samples 10? bench ...

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/corner.tcl
source $root/scripts/figures.tcl
source $root/scripts/files.tcl
source $root/scripts/devices.tcl
source $root/scripts/tails.tcl

set leaf_cells {ldo_bias ldo_ea ldo_pass ldo_miller ldo_divider}

proc spiceinit {folder} {
    write_file $folder/.spiceinit "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
}

# project includes read in, with $ROOT written out, since ngspice knows no $ROOT; swaps maps an
# included path to the file read in its place, or to "" where the include is dropped
proc expand_deck {text {swaps {}} {depth 0}} {
    global root
    if {$depth > 8} {
        error "includes nested too deep"
    }
    set lines {}
    foreach line [split [string map [list \$ROOT $root] $text] \n] {
        if {[regexp -nocase {^\.include\s+["']?([^"'\s]+)} $line -> path] && [string first $root/ $path] == 0} {
            if {[dict exists $swaps $path]} {
                set path [dict get $swaps $path]
            }
            if {$path eq ""} {
                lappend lines "* $line"
                continue
            }
            if {![file exists $path]} {
                error "missing include $path"
            }
            lappend lines "* $line" [expand_deck [read_file $path] $swaps [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# every leaf netlist, the amplifier's added tails sensed unless sensed is 0, as the command benches
# get them from signoff
proc leaf_netlists {{swaps {}} {sensed 1}} {
    global root
    set text ""
    foreach path [lsort [glob -nocomplain $root/build/netlist/*.spice]] {
        set cell [file rootname [file tail $path]]
        if {[dict exists $swaps $path]} {
            set path [dict get $swaps $path]
        }
        set netlist [read_file $path]
        if {$sensed && $cell eq "ldo_ea"} {
            set netlist [sensed_amplifier [join_continuations $netlist]]
        }
        append text $netlist \n
    }
    if {$text eq ""} {
        error "no netlists under build/netlist: run make netlist"
    }
    return $text
}

# the drawn leaves of signoff/core.toml, each swapped for the netlist that signoff extracted from its
# layout, with its fingers joined as signoff/ldo.toml simulates it
proc extracted_swaps {} {
    global root
    if {![regexp {(?n)^cells\s*=\s*\[([^\]]*)\]} [read_file $root/signoff/core.toml] -> listed]} {
        error "no cells list in signoff/core.toml"
    }
    set swaps {}
    foreach cell [regexp -all -inline {[A-Za-z_]\w*} $listed] {
        set path $root/build/fingers/$cell.spice
        if {![file exists $path]} {
            error "no extracted netlist of $cell with its fingers joined: run make extracted"
        }
        dict set swaps $root/build/netlist/$cell.spice $path
    }
    return $swaps
}

proc setting {settings key {default ""}} {
    if {[dict exists $settings $key]} {
        return [dict get $settings $key]
    }
    return $default
}

proc condition_header {settings} {
    return [corner_header [dict get $settings corner] [dict get $settings passives] \
        [dict get $settings temp] [dict get $settings vin] [setting $settings seed 0]]
}

# a bench deck on the given models and cells, which take the place of the project's leaf netlists;
# the overrides come last, since the last .param wins
proc compose_deck {bench header cells overrides} {
    global root leaf_cells
    set swaps {}
    foreach cell $leaf_cells {
        dict set swaps $root/build/netlist/$cell.spice ""
    }
    set deck [expand_deck [read_file $root/benches/$bench.sp] $swaps]
    regsub {\n\.end\s*$} $deck "" deck
    set lines [split $deck \n]
    return "[lindex $lines 0]\n$header\n$cells\n[join [lrange $lines 1 end] \n]\n$overrides\n.end\n"
}

# the header's own parameters (vdd and the run's), which must follow a deck's defaults
proc header_parameters {header} {
    set lines [split $header \n]
    set start [lsearch -regexp $lines {^\.temp\s}]
    if {$start < 0} {
        error "no .temp line in the header"
    }
    return [join [lsearch -all -inline -regexp [lrange $lines $start end] {^\.param\s}] \n]
}

# the bench deck at one condition, written to folder/deck.sp beside its .spiceinit
proc prepare_deck {bench settings folder} {
    file mkdir $folder
    spiceinit $folder
    set overrides ".param vdd=[dict get $settings vin] rng=[dict get $settings rng]"
    write_file $folder/deck.sp [compose_deck $bench [condition_header $settings] \
        [leaf_netlists [setting $settings swaps]] $overrides]
}

# the log of a finished run; a failed run or an ngspice error in its log is an error
proc finished_log {bench folder status message} {
    set log [read_file $folder/run.log]
    if {$status} {
        error "$bench failed: [lindex [split [string trim $message] \n] end]; see $folder/run.log"
    }
    if {[llength [set bad [run_errors $log]]]} {
        error "$bench: [lindex $bad 0]; see $folder/run.log"
    }
    return $log
}

# runs folder/deck.sp in its folder and returns its log
proc deck_log {name folder} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp >& run.log} message]
    cd $here
    return [finished_log $name $folder $status $message]
}

# runs one bench in its folder and returns its log
proc bench_log {bench settings folder} {
    global root
    file mkdir $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    if {[file exists $root/benches/$bench.sp]} {
        prepare_deck $bench $settings $folder
        return [deck_log $bench $folder]
    }
    set here [pwd]
    if {[file exists $root/benches/$bench.tcl]} {
        spiceinit $folder
        write_file $folder/header.spice "[condition_header $settings]\n.param rng=[dict get $settings rng]\n"
        write_file $folder/cells.spice [leaf_netlists [setting $settings swaps] 0]
        set ::env(SIGNOFF_HEADER) $folder/header.spice
        set ::env(SIGNOFF_NETLIST) $folder/cells.spice
        set ::env(SIGNOFF_DIR) $folder
        set ::env(SIGNOFF_RNG) [dict get $settings rng]
        set ::env(SIGNOFF_VDD) [dict get $settings vin]
        set ::env(SIGNOFF_TEMP) [dict get $settings temp]
        set ::env(SIGNOFF_PROCESS) [dict get $settings corner]
        set ::env(SIGNOFF_SEED) [expr {[setting $settings seed 0] > 0 ? [dict get $settings seed] : ""}]
        cd $folder
        set status [catch {exec tclsh $root/benches/$bench.tcl >& $folder/run.log} message]
    } else {
        error "no bench $bench"
    }
    cd $here
    return [finished_log $bench $folder $status $message]
}

# the figures that the bench owes, or every figure of a bench without a list, with those that its
# waveforms give
proc run_bench {bench settings folder} {
    global bench_figures root
    set log [bench_log $bench $settings $folder]
    if {[dict exists $bench_figures $bench]} {
        set values [bench_values $log [dict get $bench_figures $bench]]
    } else {
        set values [read_figures $log]
    }
    if {[file exists $root/benches/$bench.sp]} {
        set values [dict merge $values [tail_figures $bench $folder $log]]
    }
    return $values
}

# mean, sample sigma, least and largest of a figure over mismatch samples
proc sample_statistics {values} {
    if {[llength $values] < 2} {
        error "a mismatch run needs at least two samples, got [llength $values]"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "not a number: $value"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ([llength $values] - 1))}]
    return [list mean $mean sigma $sigma min [tcl::mathfunc::min {*}$values] max [tcl::mathfunc::max {*}$values]]
}

# one bench over seeds 1 to samples at the run's condition, each figure's statistics printed
proc mismatch_run {bench samples settings name} {
    global root
    set figures {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        dict set settings seed $seed
        set values [run_bench $bench $settings $root/build/sim/$name/mismatch_${bench}_seed$seed]
        dict for {figure value} $values {
            dict lappend figures $figure $value
        }
    }
    dict for {figure values} $figures {
        set statistics [sample_statistics $values]
        dict with statistics {
            puts [format "%-12s %-16s mean %.6g sigma %.4g min %.6g max %.6g (seeds 1 to %d)" \
                mismatch $figure $mean $sigma $min $max $samples]
        }
    }
}

proc main {arguments} {
    global root
    set settings {corner tt temp 27 vin 1.80 range fast passives "" seed 0 view schematic mismatch "" samples 0}
    set benches {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match -* $word]} {
            set arguments [lassign $arguments value]
            dict set settings [string range $word 1 end] $value
        } else {
            lappend benches $word
        }
    }
    if {[dict get $settings passives] eq ""} {
        dict set settings passives [default_passives [dict get $settings corner]]
    }
    dict set settings rng [dict get {slow 0 fast 1} [dict get $settings range]]
    set name [join [list [dict get $settings corner] [dict get $settings temp] [dict get $settings vin] \
        [dict get $settings range]] _]
    if {[dict get $settings passives] ne [default_passives [dict get $settings corner]]} {
        append name _[dict get $settings passives]
    }
    if {[dict get $settings seed] > 0} {
        append name _seed[dict get $settings seed]
    }
    switch -- [dict get $settings view] {
        schematic {}
        extracted {
            dict set settings swaps [extracted_swaps]
            append name _extracted
        }
        default {
            error "view [dict get $settings view] is neither schematic nor extracted"
        }
    }
    set failed 0
    foreach bench $benches {
        if {[catch {run_bench $bench $settings $root/build/sim/$name/$bench} values]} {
            puts "$bench: FAILED $values"
            incr failed
            continue
        }
        dict for {figure value} $values {
            puts [format "%-12s %-16s %s" $bench $figure $value]
        }
    }

    # fixed-seed mismatch run, unless one sample was asked for
    set mismatch [dict get $settings mismatch]
    set samples [dict get $settings samples]
    if {$mismatch ne "" && $samples > 0 && [dict get $settings seed] == 0} {
        if {[catch {mismatch_run $mismatch $samples $settings $name} message]} {
            puts "mismatch: FAILED $message"
            incr failed
        }
    }
    exit [expr {$failed > 0}]
}

if {[info exists argv0] && [file tail $argv0] eq "sim.tcl"} {
    main $argv
}
