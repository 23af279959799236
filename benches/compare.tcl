# the design's fast step against a copy without the positive-feedback devices at the design's supply
# current, at the run's corner

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/compare.tcl

proc bench_main {} {
    global env
    set header [read_file $env(SIGNOFF_HEADER)]
    set figures [comparison_run $env(SIGNOFF_DIR) $header [read_file $env(SIGNOFF_NETLIST)] \
        [header_parameters $header]]

    dict for {circuit values} $figures {
        dict for {figure value} $values {
            puts "${circuit}_$figure = $value"
        }
    }
    foreach figure {undershoot overshoot} {
        set advantage [advantage_pct [dict get $figures design $figure] [dict get $figures wide $figure]]
        puts "${figure}_advantage_pct = [format %.4g $advantage]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "compare.tcl" && [file tail [file dirname $argv0]] eq "benches"} {
    if {[catch bench_main message]} {
        puts stderr "compare: $message"
        exit 1
    }
}
