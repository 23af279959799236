# each block bench at the crossings of the specification's ranges, with tt for reference

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/sim.tcl
source $root/scripts/pool.tcl
source $root/scripts/tables.tcl

set crossings {
    tt {corner tt passives typical temp 27 vin 1.80 about "tt, 27 C, 1.80 V (reference)"}
    ss_cold {corner ss passives high temp -20 vin 1.70 about "ss cold, -20 C, 1.70 V"}
    ff_hot {corner ff passives low temp 85 vin 1.70 about "ff hot, 85 C, 1.70 V"}
    ff_cold {corner ff passives low temp -20 vin 1.70 about "ff cold, -20 C, 1.70 V"}
    ss_passives_low {corner ss passives low temp 85 vin 1.70 about "ss, passives low, 85 C, 1.70 V"}
    ff_passives_high {corner ff passives high temp -20 vin 1.95 about "ff, passives high, -20 C, 1.95 V"}
}
set parallel_runs 3

# a bench reads rng where it uses it beyond its own default
proc reads_range {text} {
    regsub -all -nocase {\mrng\s*=\s*[0-9.]+} $text "" rest
    return [regexp -nocase {\mrng\M} $rest]
}

# rows {bench range figure} in first-seen order, and their cells by condition
proc crossing_rows {results} {
    set rows {}
    dict for {key values} $results {
        lassign $key condition bench range
        dict for {figure value} $values {
            set row [list $bench $range $figure]
            if {$row ni $rows} {
                lappend rows $row
            }
        }
    }
    return $rows
}

proc cell_value {results condition bench range figure} {
    set key [list $condition $bench $range]
    if {![dict exists $results $key]} {
        return failed
    }
    set values [dict get $results $key]
    if {![dict exists $values $figure]} {
        return "-"
    }
    return [dict get $values $figure]
}

proc main {} {
    global root crossings parallel_runs
    set benches {}
    foreach path [lsort [glob -nocomplain $root/benches/block_*.sp]] {
        lappend benches [file rootname [file tail $path]]
    }
    if {![llength $benches]} {
        error "no block benches under benches/"
    }

    # decks first, then the runs side by side
    set runs {}
    set jobs {}
    foreach {condition settings} $crossings {
        foreach bench $benches {
            set ranges {any}
            if {[reads_range [read_file $root/benches/$bench.sp]]} {
                set ranges {slow fast}
            }
            foreach range $ranges {
                set folder $root/build/crossings/$condition/${bench}_$range
                dict set settings rng [expr {$range eq "fast" ? 1 : 0}]
                prepare_deck $bench $settings $folder
                lappend runs [list $condition $bench $range $folder]
                lappend jobs [list $folder {ngspice -b deck.sp} $folder/run.log]
            }
        }
    }
    set statuses [run_pool $jobs $parallel_runs]

    set results {}
    set failures {}
    foreach run $runs status $statuses {
        lassign $run condition bench range folder
        if {[catch {finished_log $bench $folder $status "ngspice exited with an error"} log]} {
            lappend failures "$condition $bench $range: $log"
            continue
        }
        set values [printed_values $log]
        if {![dict size $values]} {
            lappend failures "$condition $bench $range: no figures printed"
            continue
        }
        dict for {figure value} $values {
            if {![is_number $value]} {
                lappend failures "$condition $bench $range: $figure = $value"
            }
        }
        dict set results [list $condition $bench $range] $values
    }

    set header [list Bench Range Figure]
    foreach {condition settings} $crossings {
        lappend header [dict get $settings about]
    }
    puts [format "%-14s %-5s %-20s %s" bench range figure [join [dict keys $crossings] "  "]]
    set rows {}
    foreach row [crossing_rows $results] {
        set cells $row
        foreach {condition settings} $crossings {
            lappend cells [cell_value $results $condition {*}$row]
        }
        lappend rows $cells
        puts [format "%-14s %-5s %-20s %s" {*}[lrange $cells 0 2] [join [lrange $cells 3 end] "  "]]
    }
    file mkdir $root/build/crossings
    write_file $root/build/crossings/table.rst [list_table "Block benches at the crossings" $header $rows]
    puts "table: build/crossings/table.rst"
    foreach failure $failures {
        puts "FAILED $failure"
    }
    return [llength $failures]
}

if {[info exists argv0] && [file tail $argv0] eq "crossings.tcl"} {
    if {[catch main failed]} {
        puts stderr "crossings: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
