# the design's fast step against copies without the positive-feedback devices at the design's supply
# current, at the run's corner

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/compare.tcl

proc bench_main {} {
    global env root circuits
    set header [read_file $env(SIGNOFF_HEADER)]
    set figures [comparison_run $env(SIGNOFF_DIR) $header [read_file $env(SIGNOFF_NETLIST)] \
        [header_parameters $header]]
    set limit [stability_limit $root/signoff/ldo.limits.toml]

    dict for {circuit values} $figures {
        dict for {figure value} $values {
            puts "${circuit}_$figure = $value"
        }
    }
    set advantages [copy_advantages $figures]
    dict for {circuit values} $advantages {
        dict for {figure value} $values {
            puts "${circuit}_$figure = $value"
        }
    }

    # every figure is printed first, so that a corner without a valid copy still shows them
    set chosen [reference_copy $figures $limit]
    if {$chosen eq ""} {
        puts "compared with: none"
        error "no equal-supply copy reaches $limit deg of phase margin, so the advantage rows have nothing to judge"
    }
    puts "compared with: $chosen ([dict get $circuits $chosen])"
    puts "compared_cross_ratio = [dict get $figures $chosen cross_ratio]"
    foreach figure {undershoot overshoot} {
        puts "${figure}_advantage_pct = [dict get $advantages $chosen ${figure}_advantage_pct]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "compare.tcl" && [file tail [file dirname $argv0]] eq "benches"} {
    if {[catch bench_main message]} {
        puts stderr "compare: $message"
        exit 1
    }
}
