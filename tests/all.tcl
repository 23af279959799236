package require tcltest
namespace import tcltest::*
configure -verbose e

set root [file normalize [file join [file dirname [info script]] ..]]
set cases $root/tests/cases
source $root/scripts/figures.tcl
source $root/scripts/sim.tcl
source $root/benches/pfloop.tcl

file mkdir $root/build/tests
spiceinit $root/build/tests
set env(SPICE_USERINIT_DIR) $root/build/tests

proc read_case {name} {
    return [read_file $::cases/$name]
}

# figure reading

test figures-known "figures are read by name" -body {
    read_figures "Doing analysis at TEMP = 27.0\nvout_min = 1.39\n undershoot = 2.1e+02\n"
} -result {vout_min 1.39 undershoot 2.1e+02}

test figures-garbled "a figure that is no number fails" -body {
    read_figures "pm_min = 4x5\n"
} -returnCodes error -match glob -result "*no numeric value*"

test figures-nan "a nan figure fails" -body {
    read_figures "pm_min = nan\n"
} -returnCodes error -match glob -result "*no numeric value*"

test figures-missing "a figure the bench owes fails when absent" -body {
    bench_values "vout_min = 1.39\nvout_max = 1.41\n" {vout_min vout_max vout_nom}
} -returnCodes error -result "no figure vout_nom was printed"

test figures-errors "an ngspice error voids a run" -body {
    run_errors "Error: no such vector v(x)\nundershoot = 12\n"
} -result {{Error: no such vector v(x)}}

test deck-includes "project includes are read in" -body {
    set text [expand_deck ".include \$ROOT/tests/cases/link_cell.spice\nv1 a 0 1"]
    list [regexp -line {^r_link_a gate sense} $text] [regexp -line {^v1 a 0 1$} $text]
} -result {1 1}

test deck-missing-include "a missing include fails" -body {
    expand_deck ".include \$ROOT/tests/cases/absent.spice"
} -returnCodes error -match glob -result "missing include*"

# link swap

test swap-driven-first "the probe's series source points at the driven gate" -body {
    lassign [swap_link [read_case link_cell.spice] loop_cell r_link_a] text sensing driven
    list $sensing $driven [regexp -line {^v_loop_probe gate sense dc 0} $text] \
        [regexp -line {^i_loop_probe 0 gate } $text] [regexp -line {^r_link_a } $text]
} -result {sense gate 1 1 0}

test swap-reversed "a link written the other way round is probed the same way" -body {
    lassign [swap_link [read_case link_cell.spice] loop_cell r_link_b] text sensing driven
    list $sensing $driven [regexp -line {^v_loop_probe other_gate tail dc 0} $text]
} -result {tail other_gate 1}

test swap-absent "a missing link fails" -body {
    swap_link [read_case link_cell.spice] loop_cell r_link_c
} -returnCodes error -result "no link r_link_c"

test swap-no-cell "a missing cell fails" -body {
    swap_link [read_case link_cell.spice] ldo_ea r_link_a
} -returnCodes error -result "no subcircuit ldo_ea"

test tail-sense "the driven tail's drain gets a sensing source" -body {
    lassign [swap_link [read_case link_cell.spice] loop_cell r_link_a] text
    lassign [sense_drains $text loop_cell gate] text count
    list $count [regexp -line {^Xm_tail tail_sense_0 gate gnd} $text] [regexp -line {^v_tail_sense_0 tail tail_sense_0 0$} $text]
} -result {1 1 1}

# worst of several

test largest-order-1 "the largest is found first or last" -body {
    list [largest {0.3 0.7}] [largest {0.7 0.3}]
} -result {0.7 0.7}

test largest-garbled "a garbled gain fails" -body {
    largest {0.3 abc}
} -returnCodes error -result "not a number: abc"

test largest-empty "no gains fail" -body {
    largest {}
} -returnCodes error -result "no values"

# tian probe on loops with known gain

proc known_loop {cell} {
    set folder [file join $::root build tests]
    file mkdir $folder
    lassign [swap_link [read_case tian_loops.spice] $cell r_link] text sensing driven
    set deck [bench_deck "" $text "" "" "x_cell 0 $cell" [tian_control v.x_cell.v_loop_probe x_cell.$driven]]
    dict get [run_deck $folder $cell $deck] loop_gain
}

test tian-negative "a negative loop of gain 4 reads 4" -body {
    set gain [known_loop negative_cell]
    expr {abs($gain - 4) < 0.04}
} -result 1

test tian-positive "a positive loop of gain 0.5 reads 0.5" -body {
    set gain [known_loop positive_cell]
    expr {abs($gain - 0.5) < 0.005}
} -result 1

# schematics typed out from the device lists

test schematics-current "each typed-out schematic is what its device list in cells/ types out" -body {
    set folder [file join $root build tests schematics]
    file mkdir $folder
    set stale {}
    foreach source [lsort [glob $root/cells/*.tcl]] {
        set cell [file rootname [file tail $source]]
        exec tclsh $root/scripts/schematic.tcl $source $folder
        foreach kind {sch sym} {
            if {[read_file $folder/$cell.$kind] ne [read_file $root/xschem/$cell.$kind]} {
                lappend stale $cell.$kind
            }
        }
    }
    set stale
} -result {}

set failed [llength $tcltest::numTests(Failed)]
puts "[set tcltest::numTests(Passed)] passed, [set tcltest::numTests(Failed)] failed"
exit [expr {$tcltest::numTests(Failed) > 0}]
