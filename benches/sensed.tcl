# a plain deck run on the sign-off models and cells with the amplifier's added tails sensed, so that the
# tails are read by one source a group on a renumbered, extracted core too: tclsh benches/sensed.tcl BENCH

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/sim.tcl

proc bench_main {arguments} {
    global env root
    if {[llength $arguments] != 1 || ![file exists $root/benches/[lindex $arguments 0].sp]} {
        error "usage: tclsh benches/sensed.tcl BENCH, with benches/BENCH.sp"
    }
    set bench [lindex $arguments 0]
    set folder $env(SIGNOFF_DIR)
    set header [read_file $env(SIGNOFF_HEADER)]
    set cells [sensed_amplifier [join_continuations [read_file $env(SIGNOFF_NETLIST)]]]
    write_file $folder/deck.sp [compose_deck $bench $header $cells [header_parameters $header]]
    set log [deck_log $bench $folder]

    foreach {name value} [printed_pairs $log] {
        puts "$name = $value"
    }
    dict for {name value} [tail_figures $bench $folder $log] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "sensed.tcl"} {
    if {[catch {bench_main $argv} message]} {
        puts stderr "sensed: $message"
        exit 1
    }
}
