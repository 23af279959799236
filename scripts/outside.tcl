# cases outside the specification, run once at tt with the drawn leaves extracted; writes doc/outside.csv

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/sim.tcl
source $root/scripts/pool.tcl

set outside_cases {
    startup {normal start-up from the input ramp}
    ibias_absent {no bias current until 40 us then 1.00 uA}
    vref_zero {reference at 0 V until 40 us then 0.700 V}
    vref_before_vin {reference at 0.700 V for 19 us before the input ramp begins}
    range_floating {range pin left open until 40 us then driven to vin}
}
set outside_figures {vout_during vout_peak vout_peak_us vout_after vout_after_min vout_after_max}
set outside_columns {case condition corner vout_during_v vout_peak_v vout_after_v recovers hazard}

# the specification's output window
set window_low 1.365
set window_high 1.435

# one line of doc/outside.csv from the log of a case: it recovers when vout stays inside the output
# window over the last 5 us, and a peak above the window is named as a hazard
proc outside_row {name condition corner log} {
    global outside_figures window_low window_high
    foreach field [list $name $condition $corner] {
        if {[regexp {[,\n"]} $field] || $field eq ""} {
            error "field \"$field\" of case $name does not fit a csv column"
        }
    }
    set values [bench_values $log $outside_figures]
    dict with values {}
    if {$vout_after_min > $vout_after_max} {
        error "case $name: vout_after_min $vout_after_min above vout_after_max $vout_after_max"
    }
    set recovers [expr {$vout_after_min >= $window_low && $vout_after_max <= $window_high ? "yes" : "no"}]
    set hazard ""
    if {$vout_peak > $window_high} {
        set hazard [format "vout peaks at %.3f V at %.1f us above the %.3f V top of the output window" \
            $vout_peak $vout_peak_us $window_high]
    }
    return [join [list $name $condition $corner [format %.3f $vout_during] [format %.3f $vout_peak] \
        [format %.3f $vout_after] $recovers $hazard] ,]
}

proc outside_table {rows} {
    global outside_columns
    return "# written by make outside (scripts/outside.tcl)\n[join $outside_columns ,]\n[join $rows \n]\n"
}

proc main {} {
    global root outside_cases
    set settings [dict create corner tt temp 27 vin 1.80 rng 1 passives typical seed 0 swaps [extracted_swaps]]

    # decks first, then two runs side by side
    set jobs {}
    dict for {name condition} $outside_cases {
        set folder $root/build/outside/$name
        prepare_deck outside/$name $settings $folder
        lappend jobs [list $folder {ngspice -b deck.sp} $folder/run.log]
    }
    set statuses [run_pool $jobs 2]

    # every case must give its row, or nothing is written
    set rows {}
    set failed 0
    foreach {name condition} $outside_cases status $statuses {
        set folder $root/build/outside/$name
        if {[catch {outside_row $name $condition tt [finished_log $name $folder $status "exit status $status"]} row]} {
            puts "$name: FAILED $row"
            incr failed
            continue
        }
        puts $row
        lappend rows $row
    }
    if {$failed} {
        exit 1
    }
    write_file $root/doc/outside.csv [outside_table $rows]
    puts "wrote doc/outside.csv"
}

if {[info exists argv0] && [file tail $argv0] eq "outside.tcl"} {
    main
}
