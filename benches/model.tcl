# behavioural model against the transistors at the run's corner: block simulations, fit, and both fast steps

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/model.tcl

proc bench_main {} {
    global env
    set folder $env(SIGNOFF_DIR)
    set header [read_file $env(SIGNOFF_HEADER)]
    set cells [sensed_amplifier [join_continuations [read_file $env(SIGNOFF_NETLIST)]]]
    set vdd $env(SIGNOFF_VDD)
    set about "fitted at $env(SIGNOFF_PROCESS), $vdd V, $env(SIGNOFF_TEMP) C from block simulations on the sign-off netlist"
    if {[info exists env(SIGNOFF_CORNER)]} {
        set about "fitted at $env(SIGNOFF_CORNER) ($env(SIGNOFF_PROCESS), $vdd V, $env(SIGNOFF_TEMP) C)\
            from block simulations on the sign-off netlist"
    }
    lassign [model_check $folder $header $cells $vdd $about] figures
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl" && [file tail [file dirname $argv0]] eq "benches"} {
    if {[catch bench_main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
