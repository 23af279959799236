package require tcltest
namespace import tcltest::*
configure -verbose e

set root [file normalize [file join [file dirname [info script]] ..]]
set cases $root/tests/cases
source $root/scripts/figures.tcl
source $root/scripts/sim.tcl
source $root/benches/pfloop.tcl
source $root/scripts/crossings.tcl
source $root/scripts/compare.tcl
source $root/scripts/datasheet.tcl
source $root/scripts/outside.tcl
source $root/scripts/fingers.tcl

file mkdir $root/build/tests
spiceinit $root/build/tests
set env(SPICE_USERINIT_DIR) $root/build/tests

proc read_case {name} {
    return [read_file $::cases/$name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# name value pairs in the opposite order
proc reversed_pairs {pairs} {
    set reversed {}
    foreach {name value} $pairs {
        set reversed [linsert $reversed 0 $name $value]
    }
    return $reversed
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

test figures-error-line "an error line of the control language voids a run" -body {
    run_errors "Error: &phase_low: no such variable.\nerrors = 3\nrecovery = 0.4\n"
} -result {{Error: &phase_low: no such variable.}}

test figures-either "one figure of a group is enough" -body {
    bench_values "pm_min = 53\nphase_min_above_unity = -150\n" {pm_min {gain_margin phase_min_above_unity}}
} -result {pm_min 53 phase_min_above_unity -150}

test figures-either-absent "a group with no figure printed fails" -body {
    bench_values "pm_min = 53\n" {pm_min {gain_margin phase_min_above_unity}}
} -returnCodes error -result "no figure gain_margin or phase_min_above_unity was printed"

test deck-includes "project includes are read in" -body {
    set text [expand_deck ".include \$ROOT/tests/cases/link_cell.spice\nv1 a 0 1"]
    list [regexp -line {^r_link_a gate sense} $text] [regexp -line {^v1 a 0 1$} $text]
} -result {1 1}

test deck-missing-include "a missing include fails" -body {
    expand_deck ".include \$ROOT/tests/cases/absent.spice"
} -returnCodes error -match glob -result "missing include*"

# link swap

test swap-driven-first "the probe's series source points at the driven gate" -body {
    lassign [swap_link [read_case link_cell.spice] loop_cell sense gate] text sensing driven
    list $sensing $driven [regexp -line {^v_loop_probe gate sense dc 0} $text] \
        [regexp -line {^i_loop_probe 0 gate } $text] [regexp -line {^r_link_a } $text]
} -result {sense gate 1 1 0}

test swap-reversed "a link written the other way round is probed the same way" -body {
    lassign [swap_link [read_case link_cell.spice] loop_cell tail other_gate] text sensing driven
    list $sensing $driven [regexp -line {^v_loop_probe other_gate tail dc 0} $text] [regexp -line {^r_link_a } $text]
} -result {tail other_gate 1 1}

test swap-absent "a missing link fails" -body {
    swap_link [read_case link_cell.spice] loop_cell sense out
} -returnCodes error -result "0 res_generic_m1 links between sense and out, expected one"

test swap-no-net "a missing net fails" -body {
    swap_link [read_case link_cell.spice] loop_cell push_sense gate
} -returnCodes error -result "no net push_sense"

test swap-no-cell "a missing cell fails" -body {
    swap_link [read_case link_cell.spice] ldo_ea sense gate
} -returnCodes error -result "no subcircuit ldo_ea"

# an extracted, renumbered amplifier

test extracted-link "a renumbered link is found by its nets, a flattened net by its suffix" -body {
    lassign [swap_link [read_case extracted_ea.spice] ldo_ea push_sense push_gate] text sensing driven
    list $sensing $driven [regexp -line {^v_loop_probe push_gate x1_push_sense dc 0} $text] \
        [regexp -line {^R1 } $text] [regexp -line {^R2 } $text]
} -result {x1_push_sense push_gate 1 0 1}

test extracted-load-link "the load link written driven first is probed from side_b" -body {
    lassign [swap_link [read_case extracted_ea.spice] ldo_ea side_b load_gate] text sensing driven
    list $sensing $driven [regexp -line {^v_loop_probe load_gate side_b dc 0} $text]
} -result {side_b load_gate 1}

test extracted-two-links "two links between the same nets fail" -body {
    set text [string map [list "R2 pull_sense" "R3 pull_sense pull_gate sky130_fd_pr__res_generic_m1 w=1 l=1\nR2 pull_sense"] \
        [read_case extracted_ea.spice]]
    swap_link $text ldo_ea pull_sense pull_gate
} -returnCodes error -result "2 res_generic_m1 links between pull_sense and pull_gate, expected one"

test extracted-fixed-tail "the fixed tail is sensed at its tail end, drain and source swapped" -body {
    lassign [sense_tails [read_case extracted_ea.spice] ldo_ea ibn fixed] text sources
    list $sources [regexp -line {^X1 gnd ibn fixed_0 gnd sky130_fd_pr__nfet_01v8 w=4 l=4$} $text] \
        [regexp -line {^v_fixed_0 tail fixed_0 0$} $text] [regexp -line {^X14 x3_tail ibn } $text]
} -result {v_fixed_0 1 1 1}

test extracted-added-tails "both added tails are sensed, on either piece of the tail net" -body {
    lassign [sense_tails [read_case extracted_ea.spice] ldo_ea {push_gate pull_gate} added] text sources
    list $sources [regexp -line {^X10 added_0 push_gate gnd gnd } $text] [regexp -line {^v_added_0 tail__1 added_0 0$} $text] \
        [regexp -line {^X13 gnd pull_gate added_1 gnd } $text] [regexp -line {^v_added_1 tail added_1 0$} $text]
} -result {{v_added_0 v_added_1} 1 1 1 1}

test extracted-absent-gate "a gate net that is gone senses nothing" -body {
    lindex [sense_tails [read_case extracted_ea.spice] ldo_ea {spare_gate} spare] 1
} -result {}

test extracted-no-tail "a netlist without the tail net fails" -body {
    sense_tails [string map {" tail " " sink " tail__1 sink__1 x3_tail x3_sink} [read_case extracted_ea.spice]] ldo_ea ibn fixed
} -returnCodes error -result "no net tail"

test extracted-ambiguous "two flattened tail nets and no tail of that name fail" -body {
    sense_tails [string map {" tail " " x1_tail " tail__1 x2_tail} [read_case extracted_ea.spice]] ldo_ea ibn fixed
} -returnCodes error -result "net tail is ambiguous: x1_tail, x2_tail, x3_tail"

# copies without the loops

test loop-only-nets "loop-only nets by name, flattened, in pieces and as clamp nets" -body {
    lmap node {pull_gate pull_gate__2 x1_push_sense side_a_copy clamp_bias x4_clamp_gate__1 side_a pull_mirror
        tail clampx xclamp_gate} {is_loop_only $node}
} -result {1 1 1 1 1 1 0 0 0 0 0}

test plain-copy "every element on a loop-only net goes, parasitic capacitors and clamp devices too" -body {
    set text [string map [list "X14 x3_tail" "X15 clamp_gate ibn gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=1\nX14 x3_tail"] \
        [read_case extracted_ea.spice]]
    lassign [plain_amplifier $text] plain removed
    list [lsort $removed] [regexp -line {^X0 ibn ibn } $plain] [regexp -line {^R0 load_gate side_b } $plain] \
        [regexp -line {^C1 tail__1 gnd } $plain] [regexp -line {^X14 x3_tail } $plain]
} -result {{c0 r1 r2 x10 x11 x12 x13 x15 x8 x9} 1 1 1 1}

test plain-copy-none "a cell without loop-only nets fails" -body {
    plain_amplifier [read_case link_cell.spice] loop_cell
} -returnCodes error -result "no element of loop_cell has a terminal on a loop-only net"

test loop-nets-outside "loop-only nets in another leaf are found, the amplifier's own are not" -body {
    set text "[read_case extracted_ea.spice]\n.subckt ldo_bias vin gnd ibn clamp_bias\nX0 clamp_bias ibn gnd gnd nfet w=1 l=1\n.ends\n"
    list [loop_nets_outside [read_case extracted_ea.spice]] [loop_nets_outside $text]
} -result {{} ldo_bias:clamp_bias}

test scale-tail "the fixed tail scales its width and leaves other devices alone" -body {
    set text [scale_tail [read_case extracted_ea.spice] ldo_ea ibn 2.5]
    list [regexp -line {^X1 gnd ibn tail gnd sky130_fd_pr__nfet_01v8 w=10 l=4$} $text] \
        [regexp -line {^X0 ibn ibn gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=4$} $text] \
        [regexp -line {^X14 x3_tail ibn gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=4$} $text]
} -result {1 1 1}

test scale-tail-fingers "every finger of an extracted tail scales, its junctions with it" -body {
    set finger "X15 tail ibn gnd gnd sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=4"
    set text [scale_tail [string map [list "X2 side_a" "$finger\nX2 side_a"] [read_case extracted_ea.spice]] ldo_ea ibn 2]
    list [regexp -line {^X1 gnd ibn tail gnd sky130_fd_pr__nfet_01v8 w=8 l=4$} $text] \
        [regexp -line {^X15 tail ibn gnd gnd sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=4$} $text]
} -result {1 1}

test scale-tail-none "a gate with no tail device fails" -body {
    scale_tail [read_case extracted_ea.spice] ldo_ea spare_gate 2
} -returnCodes error -result "no device from tail has its gate on spare_gate"

test cross-ratio "k is the cross-coupled load over the diode load, found through the metal link too" -body {
    cross_ratio [read_case extracted_ea.spice]
} -result 0.5

test cross-ratio-set "the cross-coupled loads scale to the asked k and the diode loads stay" -body {
    set finger "X15 side_a load_gate vin vin sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 w=1 l=3.5 m=2"
    set text [set_cross_ratio [string map [list "X7 side_b" "$finger\nX7 side_b"] [read_case extracted_ea.spice]] 0.2]
    list [format %.3g [cross_ratio $text]] [regexp -line {^X4 side_a side_a vin vin sky130_fd_pr__pfet_01v8_lvt w=18 l=3.5$} $text] \
        [regexp -line {^X6 side_a load_gate vin vin sky130_fd_pr__pfet_01v8_lvt w=2.94545 l=3.5$} $text] \
        [regexp -line {^X15 side_a load_gate vin vin sky130_fd_pr__pfet_01v8_lvt ad=0.0949091 pd=0.844364 w=0.327273 l=3.5 m=2$} $text] \
        [regexp -line {^X7 side_b side_a vin vin sky130_fd_pr__pfet_01v8_lvt w=3.6 l=3.5$} $text]
} -result {0.2 1 1 1 1}

test cross-ratio-uneven "cross-coupled loads of unequal k fail" -body {
    cross_ratio [string map {"X7 side_b side_a vin vin sky130_fd_pr__pfet_01v8_lvt w=9" "X7 side_b side_a vin vin sky130_fd_pr__pfet_01v8_lvt w=6"} \
        [read_case extracted_ea.spice]]
} -returnCodes error -result "the cross-coupled loads differ: k 0.5 on side_a and 0.3333 on side_b"

test cross-ratio-absent "an amplifier without a cross-coupled load fails" -body {
    cross_ratio [string map {"X7 side_b side_a" "X7 side_b side_b"} [read_case extracted_ea.spice]]
} -returnCodes error -result "no cross load on side_b"

test supply-sense "the amplifier draws vin through its own source" -body {
    set text [sense_supply [read_case extracted_ea.spice]]
    list [regexp -line {^\.subckt ldo_ea supply_pin gnd fb ref pg ibn$} $text] \
        [regexp -line {^v_supply_sense supply_pin vin 0$} $text] [regexp -line {^X4 side_a side_a vin vin } $text]
} -result {1 1 1}

test supply-sense-no-port "a cell without the port fails" -body {
    sense_supply [read_case extracted_ea.spice] ldo_ea vdd
} -returnCodes error -result "ldo_ea has no port vdd"

test scale-tail-garbled "a tail without a numeric width fails" -body {
    scale_tail [string map {"ibn tail gnd sky130_fd_pr__nfet_01v8 w=4" "ibn tail gnd sky130_fd_pr__nfet_01v8 w=wide"} \
        [read_case extracted_ea.spice]] ldo_ea ibn 2
} -returnCodes error -match glob -result "tail device has no numeric width*"

test scale-tail-factor "a factor that is no positive number fails" -body {
    scale_tail [read_case extracted_ea.spice] ldo_ea ibn -2
} -returnCodes error -result "width factor -2 is no positive number"

test tail-sense-shared "each group of added tails shares one source, on its own piece of the tail net" -body {
    set text [sensed_amplifier [read_case extracted_ea.spice]]
    list [regexp -line {^X13 gnd pull_gate pull_tail_sense gnd } $text] \
        [regexp -line {^v_pull_tail_sense tail pull_tail_sense 0$} $text] \
        [regexp -line {^X10 push_tail_sense push_gate gnd gnd } $text] \
        [regexp -line {^v_push_tail_sense tail__1 push_tail_sense 0$} $text] \
        [regexp -line {^X1 gnd ibn tail gnd } $text]
} -result {1 1 1 1 1}

test tail-sense-fingers "two fingers of one tail are joined through one source" -body {
    set finger "X15 tail pull_gate gnd gnd sky130_fd_pr__nfet_01v8_lvt w=22 l=1"
    set text [sensed_amplifier [string map [list "X14 x3_tail" "$finger\nX14 x3_tail"] [read_case extracted_ea.spice]]]
    list [regexp -line {^X15 pull_tail_sense pull_gate gnd gnd } $text] [regexp -line {^X13 gnd pull_gate pull_tail_sense } $text] \
        [llength [regexp -all -line -inline {^v_pull_tail_sense } $text]]
} -result {1 1 1}

test tail-sense-pieces "fingers of one group on two pieces of the tail net fail" -body {
    set finger "X15 tail__1 pull_gate gnd gnd sky130_fd_pr__nfet_01v8_lvt w=22 l=1"
    sensed_amplifier [string map [list "X14 x3_tail" "$finger\nX14 x3_tail"] [read_case extracted_ea.spice]]
} -returnCodes error -result "the devices with the gate on pull_gate sit on 2 pieces of the tail net: tail, tail__1"

test tail-sense-absent "an amplifier without a push tail fails" -body {
    sensed_amplifier [string map {"X10 tail__1 push_gate" "X10 tail__1 spare_gate"} [read_case extracted_ea.spice]]
} -returnCodes error -result "no device from tail has its gate on push_gate in ldo_ea"

test tail-sense-plain "a copy without the loops gets sources that carry nothing" -body {
    lassign [plain_amplifier [read_case extracted_ea.spice]] plain
    set text [sensed_amplifier $plain 0]
    list [regexp -line {^v_pull_tail_sense pull_tail_sense gnd 0$} $text] \
        [regexp -line {^v_push_tail_sense push_tail_sense gnd 0$} $text]
} -result {1 1}

test tail-sense-twice "an amplifier sensed twice fails" -body {
    sensed_amplifier [sensed_amplifier [read_case extracted_ea.spice]]
} -returnCodes error -result "no device from tail has its gate on pull_gate in ldo_ea"

test tail-sense-known "shared sources read set tail currents of 1.5 and 0.5 uA with their sign" -body {
    set text [sensed_amplifier [read_case tail_currents.spice] 1 tail_cell]
    set control "op\nlet pull = 1e6*i(v.x_cell.v_pull_tail_sense)\nlet push = 1e6*i(v.x_cell.v_push_tail_sense)\n"
    append control "echo \"pull_ua = \$&pull\"\necho \"push_ua = \$&push\""
    set values [run_deck [file join $::root build tests] sensed_known [bench_deck "" $text "" "" "x_cell 0 tail_cell" $control]]
    list [near [dict get $values pull_ua] 1.5 1e-6] [near [dict get $values push_ua] 0.5 1e-6]
} -result {1 1}

test tail-sense "the driven tail's drain gets a sensing source" -body {
    lassign [swap_link [read_case link_cell.spice] loop_cell sense gate] text
    lassign [sense_tails $text loop_cell gate tail_sense] text sources
    list $sources [regexp -line {^Xm_tail tail_sense_0 gate gnd} $text] [regexp -line {^v_tail_sense_0 tail tail_sense_0 0$} $text]
} -result {v_tail_sense_0 1 1}

# idle tail

test tail-ratio "whole tail over the fixed tail" -body {
    list [tail_ratio 1.5 4.5] [tail_ratio 2 0]
} -result {4.0 1.0}

test tail-ratio-sign "a fixed tail that is not positive fails" -body {
    tail_ratio -1.5 4.5
} -returnCodes error -result "fixed tail current -1.5 is not positive"

test tail-ratio-garbled "a garbled current fails" -body {
    tail_ratio 1.5 4x5
} -returnCodes error -result "not a number: 4x5"

test idle-known "set tail currents of 1, 0.5 and 1.5 uA give a ratio of 3" -body {
    set folder [file join $::root build tests]
    lassign [sense_tails [read_case tail_currents.spice] tail_cell ibn fixed] text fixed
    lassign [sense_tails $text tail_cell {push_gate pull_gate} added] text added
    set probes {}
    foreach group [list $fixed $added] {
        set names {}
        foreach source $group {
            lappend names v.x_cell.$source
        }
        lappend probes $names
    }
    set deck [bench_deck "" $text "" "" "x_cell 0 tail_cell" [idle_control {*}$probes 1n 1u 0.5u]]
    set values [run_deck $folder idle_known $deck]
    set ratio [tail_ratio [dict get $values tail_fixed_ua] [dict get $values tail_added_ua]]
    list [expr {abs([dict get $values tail_fixed_ua] - 1) < 1e-3}] [expr {abs($ratio - 3) < 1e-3}]
} -result {1 1}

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
    lassign [swap_link [read_case tian_loops.spice] $cell sense gate] text sensing driven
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

# control blocks of the benches on known signals

# the bench's control block, with the bench files that it includes read in where they stand
proc bench_control {bench} {
    set text [read_file $::root/benches/$bench.sp]
    foreach {line path} [regexp -all -inline -line {^\.include\s+\$ROOT/(benches/\S+)} $text] {
        set text [string map [list $line [read_file $::root/$path]] $text]
    }
    if {![regexp {\n(\.control\n.*?\n\.endc)\n} $text -> control]} {
        error "no control block in $bench"
    }
    return $control
}

# run in the tests' folder, where the control block writes its waveforms
proc control_run {bench name parameters circuit} {
    set text "* $bench control on a known circuit\n.param $parameters\n$circuit\n[bench_control $bench]\n.end\n"
    set here [pwd]
    cd [file join $::root build tests]
    set status [catch {run_deck [pwd] $name $text} result]
    cd $here
    return -code $status $result
}

# three poles: unity gain where (1 + x^2)^(3/2) = A; two poles and a zero at z (in MHz):
# unity gain from u^2 + (2 - A^2/z^2) u + 1 - A^2 = 0, lowest phase at x^2 = z (2z - 1) / (z - 2)
proc degrees {radians} {
    return [expr {$radians * 45 / atan(1)}]
}

proc three_pole_pm {gain} {
    return [expr {180 - 3 * [degrees [expr {atan(sqrt(pow($gain, 2.0 / 3) - 1))}]]}]
}

proc zero_unity_mhz {gain zero} {
    set b [expr {2 - $gain * $gain / double($zero * $zero)}]
    return [expr {sqrt((-$b + sqrt($b * $b - 4 * (1 - $gain * $gain))) / 2)}]
}

proc zero_lowest_phase {zero} {
    set x [expr {sqrt($zero * (2 * $zero - 1) / double($zero - 2))}]
    return [expr {[degrees [expr {atan($x / $zero)}]] - 2 * [degrees [expr {atan($x)}]]}]
}

foreach order {0 1} {
    test stb-known-$order "gain margin, lowest phase and phase margin of known loops, order $order" -body {
        set values [control_run stb stb_known_$order "order=$order count=4" [read_case stb_loops.spice]]
        list [near [dict get $values pm_min] [three_pole_pm 4] 0.3] \
            [near [dict get $values gain_margin] [expr {20 * log10(8 / 4.0)}] 0.05] \
            [near [dict get $values phase_min_above_unity] [zero_lowest_phase 10] 0.2] \
            [near [dict get $values unity_gain_hz] [expr {1e6 * [zero_unity_mhz 4 5]}] 1e4]
    } -result {1 1 1 1}
}

test stb-crossings-only "loops that all cross -180 deg print no lowest phase" -body {
    set values [control_run stb stb_crossings "order=0 count=2" [read_case stb_loops.spice]]
    list [dict exists $values phase_min_above_unity] [near [dict get $values gain_margin] [expr {20 * log10(8 / 4.0)}] 0.05]
} -result {0 1}

test stb-open-only "loops that never cross -180 deg print no gain margin" -body {
    set values [control_run stb stb_open "order=1 count=2" [read_case stb_loops.spice]]
    list [dict exists $values gain_margin] [near [dict get $values phase_min_above_unity] [zero_lowest_phase 10] 0.2]
} -result {0 1}

test stb-no-probe "a loop without its probe fails" -body {
    control_run stb stb_no_probe "order=0 count=4" [string map {"v_probe fb_amp" "v_spare fb_amp"} [read_case stb_loops.spice]]
} -returnCodes error -match glob -result "ngspice failed in stb_no_probe*"

# a square ripple of 0.2 mV amplitude in some windows and 0.35 mV in others reads 0.7 mV peak to peak
proc known_output {} {
    return "[read_case ripple_output.spice]\n[read_case tail_stand_in.spice]"
}

foreach {bench change} {step_fast 30u step_burst 10u step_slow 32u func 100u} {
    foreach {early late} {0.2m 0.35m 0.35m 0.2m} {
        test ripple-$bench-$early "$bench ripple, $early then $late" -body {
            set values [control_run $bench ripple_${bench}_$early "early=$early late=$late change=$change boost=0" \
                [known_output]]
            near [dict get $values ripple_mv] 0.7 0.005
        } -result 1
    }
}

foreach {early boost} {0.2m 0.15m 0.35m -0.15m} {
    test ripple-startup-$early "startup ripple, worst of the two loads, $early with $boost more at full load" -body {
        set values [control_run startup ripple_startup_$early "early=$early late=$early change=1 boost=$boost" \
            [read_case ripple_output.spice]]
        near [dict get $values ripple_mv] 0.7 0.005
    } -result 1
}

test ripple-no-output "a run without vout fails" -body {
    control_run step_fast ripple_no_output "early=0.2m late=0.2m change=30u boost=0" \
        [string map {"b_vout vout" "b_vout out" "r_vout vout" "r_vout out"} [known_output]]
} -returnCodes error -match glob -result "ngspice failed in ripple_no_output*"

# tails' figures from the fast step's control block on stand-in tails: each lags fb by its RC, so a
# ramp of fb reaches the tail 4.97 ns (5 ns RC) and 7.75 ns (8 ns RC) after passing its threshold
test step-tails-known "the fast step's lags and late firings on stand-in tails" -body {
    set folder [file join $::root build tests]
    set values [control_run step_fast step_tails_known "early=0.2m late=0.2m change=30u boost=0" [known_output]]
    set log [read_file $folder/step_tails_known.log]
    set figures [tail_figures step_fast $folder $log]
    list [near [dict get $figures pull_lag_ns] 4.97 0.15] [near [dict get $figures push_lag_ns] 7.75 0.15] \
        [expr {[dict get $figures tail_lag_ns] == [dict get $figures push_lag_ns]}] [dict get $figures late_firings]
} -result {1 1 1 1}

test step-tails-no-source "a run without the tails' sources fails" -body {
    control_run step_fast step_tails_no_source "early=0.2m late=0.2m change=30u boost=0" \
        [string map {v_pull_tail_sense v_pull_spare} [known_output]]
} -returnCodes error -match glob -result "ngspice failed in step_tails_no_source*"

# tails' figures from written waveforms

set step_edges {rise {0 100e-9 1000e-9} fall {1000e-9 1100e-9 2000e-9}}

proc step_case {} {
    return [read_columns $::cases/tails_step.txt]
}

test columns-read "columns of a written waveform by name" -body {
    set run [step_case]
    list [dict keys $run] [lindex [column $run pull_tail] 3] [llength [column $run time]]
} -result {{time fb pull_tail push_tail} 20e-6 33}

test columns-missing "a missing waveform file fails" -body {
    read_columns $cases/absent.txt
} -returnCodes error -result "no file absent.txt"

test columns-garbled "a waveform line that is no row of numbers fails" -body {
    set path [file join $root build tests garbled.txt]
    write_file $path "[read_case tails_step.txt]\n 2.1e-6  0.7  nan  0\n"
    read_columns $path
} -returnCodes error -result "unreadable line in garbled.txt:  2.1e-6  0.7  nan  0"

test columns-no-header "a waveform without its names fails" -body {
    set path [file join $root build tests headless.txt]
    write_file $path [join [lrange [split [read_case tails_step.txt] \n] 1 end] \n]
    read_columns $path
} -returnCodes error -result "headless.txt has no header line"

test columns-absent "a column that was not written fails" -body {
    column [step_case] clamp_tail
} -returnCodes error -result "no column clamp_tail among time, fb, pull_tail, push_tail"

test late-firings-known "two late pull firings through half the peak, one push firing; in-ramp and small rises not counted" -body {
    set run [step_case]
    late_firings [column $run time] [list [column $run pull_tail] [column $run push_tail]] $step_edges
} -result 2

test late-firings-order "the largest count does not depend on the order of tails or edges" -body {
    set run [step_case]
    set times [column $run time]
    list [late_firings $times [list [column $run push_tail] [column $run pull_tail]] $step_edges] \
        [late_firings $times [list [column $run push_tail] [column $run pull_tail]] [reversed_pairs $step_edges]] \
        [late_firings $times [list [column $run push_tail]] $step_edges] \
        [late_firings $times [list [column $run push_tail] [column $run pull_tail]] {fall {1000e-9 1100e-9 2000e-9}}]
} -result {2 2 1 1}

test late-firings-floor "a rise below 1 uA is no firing, though it passes half the edge's small peak" -body {
    set run [step_case]
    list [late_firings [column $run time] [list [column $run pull_tail]] {fall {1000e-9 1100e-9 2000e-9}}] \
        [llength [rises [column $run time] [column $run pull_tail] 0.75e-6 1100e-9 2000e-9]]
} -result {0 1}

test late-firings-empty-window "an edge window without a sample fails" -body {
    set run [step_case]
    late_firings [column $run time] [list [column $run pull_tail]] {late {3e-6 3.1e-6 4e-6}}
} -returnCodes error -result "no sample from 3e-6 to 4e-6 s"

test static-threshold "a threshold interpolated in the log of the current" -body {
    set sweep [read_columns $cases/tails_sweep.txt]
    list [near [static_threshold [column $sweep fb] [column $sweep pull_tail]] 0.6825 1e-9] \
        [static_threshold {0.70 0.69 0.68} {1e-9 1e-8 0.5e-6}] [static_threshold {0.70 0.69} {2e-6 3e-6}]
} -result {1 {} 0.70}

test tail-lag-known "pull lags its threshold by 6.5 ns on the rising edge, push by 11.25 ns on the falling one" -body {
    set run [step_case]
    set times [column $run time]
    set fb [column $run fb]
    list [near [tail_lag_ns $times $fb [column $run pull_tail] 0.68 -1 [dict get $step_edges rise]] 6.5 1e-6] \
        [near [tail_lag_ns $times $fb [column $run push_tail] 0.72 1 [dict get $step_edges fall]] 11.25 1e-6]
} -result {1 1}

test tail-lag-cases "neither event reads 0, one alone the missing lag, a leading tail 0" -body {
    set run [step_case]
    set times [column $run time]
    set fb [column $run fb]
    list [tail_lag_ns $times $fb [column $run push_tail] 0.72 1 [dict get $step_edges rise]] \
        [tail_lag_ns $times $fb [column $run pull_tail] "" -1 [dict get $step_edges rise]] \
        [tail_lag_ns $times $fb [column $run push_tail] 0.65 -1 [dict get $step_edges rise]] \
        [tail_lag_ns $times $fb [column $run pull_tail] 0.60 -1 [dict get $step_edges rise]]
} -result [list 0 $missing_lag_ns $missing_lag_ns 0.0]

test tail-lag-sign "a falling threshold read as rising is passed at once, so the lag grows" -body {
    set run [step_case]
    near [tail_lag_ns [column $run time] [column $run fb] [column $run pull_tail] 0.68 1 [dict get $step_edges rise]] 26.5 1e-6
} -result 1

test edges-echoed "edges as the deck echoes them" -body {
    echoed_windows "Doing analysis\nedge rise 20e-6 20.1e-6 30e-6\nedge fall 30e-6 30.1e-6 36e-6\n" edge 3
} -result {rise {20e-6 20.1e-6 30e-6} fall {30e-6 30.1e-6 36e-6}}

test edges-garbled "an edge line without three times fails" -body {
    echoed_windows "edge rise 20e-6 30e-6\n" edge 3
} -returnCodes error -result "unreadable edge line: edge rise 20e-6 30e-6"

test edges-missing "a deck that echoes no edge fails" -body {
    echoed_windows "undershoot = 164\n" edge 3
} -returnCodes error -result "the deck echoed no edge line"

set range_windows {fast {0 10e-6} slow {10e-6 20e-6}}

test range-ripple "settled ripple after each range change, the larger in either order" -body {
    set run [read_columns $cases/range_run.txt]
    list [near [range_ripple_mv [column $run time] [column $run deviation] $range_windows] 0.6 1e-9] \
        [near [range_ripple_mv [column $run time] [column $run deviation] [reversed_pairs $range_windows]] 0.6 1e-9] \
        [near [range_ripple_mv [column $run time] [column $run deviation] {fast {0 10e-6}}] 0.4 1e-9]
} -result {1 1 1}

test range-ripple-short "a window shorter than 2 us fails" -body {
    set run [read_columns $cases/range_run.txt]
    range_ripple_mv [column $run time] [column $run deviation] {fast {0 1e-6}}
} -returnCodes error -result "window fast is shorter than 2 us"

test range-firings "rises through 1 uA of either tail after each change, all counted" -body {
    set run [read_columns $cases/range_run.txt]
    set currents [list [column $run pull_tail] [column $run push_tail]]
    list [range_firings [column $run time] $currents $range_windows] \
        [range_firings [column $run time] [lreverse $currents] {slow {10e-6 20e-6}}]
} -result {3 2}

test sensing-figures "rest below the 1 uA gate voltage and the onset from balance, each tail with its sign" -body {
    set figures [sensing_figures [read_columns $cases/sweep_down.txt] [read_columns $cases/sweep_up.txt]]
    lmap {name expected} {pull_rest_below_v 0.24 push_rest_below_v 0.26 pull_onset_mv -15 push_onset_mv 20} {
        near [dict get $figures $name] $expected 1e-6
    }
} -result {1 1 1 1}

test sensing-no-onset "a tail that never carries 1 uA over the sweep fails" -body {
    set path [file join $root build tests sweep_weak.txt]
    write_file $path [string map {1e-5 1e-7 2e-5 1e-7} [read_case sweep_up.txt]]
    sensing_figures [read_columns $cases/sweep_down.txt] [read_columns $path]
} -returnCodes error -result "the push tail never carries 1 uA over the sweep"

test sensing-no-balance "a sweep where the pg current never crosses zero fails" -body {
    set path [file join $root build tests sweep_unbalanced.txt]
    write_file $path [string map {-2.5e-6 0.5e-6 -7.5e-6 0.6e-6 -12.5e-6 0.7e-6 -17.5e-6 0.8e-6 -22.5e-6 0.9e-6} \
        [read_case sweep_down.txt]]
    sensing_figures [read_columns $path] [read_columns $cases/sweep_up.txt]
} -returnCodes error -result "the pg current never crosses zero over the sweep"

# decks on given models and cells

test header-parameters "the run's parameters follow the header's temperature, the kit's own do not" -body {
    header_parameters ".param mc_mm_switch=1\n.option seed=3\n.temp 85\n.param vdd=1.95\n.param rng=0\n"
} -result ".param vdd=1.95\n.param rng=0"

test header-no-temperature "a header without its temperature fails" -body {
    header_parameters ".param vdd=1.95\n"
} -returnCodes error -result "no .temp line in the header"

test compose-deck "the given cells replace the leaf netlists and the overrides come last" -body {
    set deck [compose_deck step_fast "* header" "* the given cells" ".param vdd=1.95"]
    set lines [split [string trim $deck] \n]
    list [string match "* slofast-ldo fast range*" [lindex $lines 0]] [lindex $lines 1] [lindex $lines 2] \
        [regexp -line {^\.include .*build/netlist} $deck] [regexp -line {^\.subckt ldo_loop } $deck] [lrange $lines end-1 end]
} -result {1 {* header} {* the given cells} 0 1 {{.param vdd=1.95} .end}}

# equal-supply comparison

proc supply_of {exponent factor} {
    return [expr {10.0 * pow($factor, $exponent) + 2}]
}

test secant-match "the scale factor of a curved supply is found within 1%" -body {
    lassign [secant_match {supply_of 0.8} 15.0 0.01 4 [supply_of 0.8 1]] factor value
    list [near $value 15.0 0.15] [near $factor [expr {pow(1.3, 1 / 0.8)}] 0.03]
} -result {1 1}

test secant-start "the secant steps can start from another factor" -body {
    lassign [secant_match {supply_of 0.8} 15.0 0.01 4 [supply_of 0.8 1.2] 1.2] factor value
    list [near $value 15.0 0.15] [near $factor [expr {pow(1.3, 1 / 0.8)}] 0.03]
} -result {1 1}

test secant-no-convergence "a supply not met within the steps fails" -body {
    secant_match {supply_of 3} 40.0 0.001 1 [supply_of 3 1]
} -returnCodes error -match glob -result "still * against 40 after 1 steps"

test secant-flat "a supply that the tail does not move fails" -body {
    secant_match {supply_of 0} 15.0 0.01 4 [supply_of 0 1]
} -returnCodes error -match glob -result "the measure gives 12 at factors *"

test secant-garbled "a target that is no positive number fails" -body {
    secant_match {supply_of 1} 1x5 0.01 4 12
} -returnCodes error -result "1x5 is no positive number"

test advantage "the design's advantage over the copy, with its sign" -body {
    list [near [advantage_pct 150 200] 25 1e-9] [near [advantage_pct 200 150] -33.333333 1e-6]
} -result {1 1}

test advantage-bad "a copy without an excursion or a garbled one fails" -body {
    list [catch {advantage_pct 150 0} first] $first [catch {advantage_pct 150 2x0} second] $second
} -result {1 {the plain copy's excursion 0 is not positive} 1 {not a number: 2x0}}

# comparison and crossings

test corners-read "corners of a limits file, other tables skipped" -body {
    read_corners $cases/corners.toml
} -result {tt {process tt vdd 1.80 temp 27 passives typical} ss_hot {process ss vdd 1.70 temp 85 passives high}}

test corners-unequal-passives "res and cap at different corners fail" -body {
    set path [file join $root build tests corners_unequal.toml]
    write_file $path [string map {{cap = "high"} {cap = "low"}} [read_case corners.toml]]
    read_corners $path
} -returnCodes error -result "corner ss_hot has res high and cap low"

test corners-garbled "a corner without a numeric temperature fails" -body {
    set path [file join $root build tests corners_garbled.toml]
    write_file $path [string map {"temp = 85" "temp = hot"} [read_case corners.toml]]
    read_corners $path
} -returnCodes error -result "corner ss_hot has no numeric temp"

test corners-missing "a corner without a supply fails" -body {
    set path [file join $root build tests corners_missing.toml]
    write_file $path [string map {"vdd = 1.70" ""} [read_case corners.toml]]
    read_corners $path
} -returnCodes error -result "a corner in $root/build/tests/corners_missing.toml has no vdd"

test corner-figures-garbled "an unreadable comparison result fails" -body {
    set path [file join $root build tests figures.txt]
    write_file $path "design undershoot 187.3\nplain overshoot\n"
    read_corner_figures $path
} -returnCodes error -match glob -result "unreadable line in *: plain overshoot"

# figures of four circuits at one corner, each offset from the design's, with phase margins for the copies
proc corner_figures {margins} {
    set figures {}
    foreach circuit {design plain wide wide_k05} offset {0 30 10 5} ratio {0.2 0.2 0.2 0.5} {
        foreach figure {width_factor cross_ratio supply_ua undershoot overshoot recovery} \
            value [list 1 $ratio 14.4 150.0 100.0 0.5] {
            dict set figures $circuit $figure [expr {$figure in {undershoot overshoot} ? $value + $offset : $value}]
        }
    }
    foreach circuit {plain wide wide_k05} margin $margins {
        dict set figures $circuit pm_min $margin
    }
    return $figures
}

test comparison-rows "four circuits side by side at a corner, the copy judged against marked" -body {
    set rows [comparison_rows {tt {vdd 1.80 temp 27 passives typical}} [dict create tt [corner_figures {70 60 50}]] 45]
    concat [lrange $rows 3 4] [lrange $rows 6 9]
} -result {{{} {undershoot (mV)} 150.0 180.0 160.0 155.0} {{} {overshoot (mV)} 100.0 130.0 110.0 105.0}\
    {{} {phase margin, 0.05 to 10 mA (deg)} {} 70.0 60.0 50.0}\
    {{} {design's undershoot advantage (%)} {} {} 6.2 3.2} {{} {design's overshoot advantage (%)} {} {} 9.1 4.8}\
    {{} {judged against (at least 45 deg)} {} {} no yes}}

test reference-copy "the faster equal-supply copy with enough phase margin is judged against" -body {
    list [reference_copy [corner_figures {70 60 50}] 45] [reference_copy [corner_figures {70 60 40}] 45] \
        [reference_copy [corner_figures {70 44 40}] 45] [reference_copy [corner_figures {30 45 45}] 45]
} -result {wide_k05 wide {} wide_k05}

test reference-copy-missing "a copy without a phase margin fails" -body {
    set figures [corner_figures {70 60 50}]
    dict unset figures wide pm_min
    reference_copy $figures 45
} -returnCodes error -result "no pm_min for wide"

test stability-limit "the phase margin row's floor is read from the limits file" -body {
    stability_limit $root/signoff/ldo.limits.toml
} -result 45

test stability-limit-missing "a limits file without the phase margin row fails" -body {
    stability_limit $cases/corners.toml
} -returnCodes error -result "no row phase_margin in $cases/corners.toml"

test printed-comparison "the compare bench's lines are read back by circuit" -body {
    set figures [printed_comparison [read_case compare_bench.log]]
    list [dict keys $figures] [dict get $figures wide_k05 pm_min] [dict exists $figures design pm_min] \
        [dict get $figures plain undershoot]
} -result {{design plain wide wide_k05} 62.3851 0 216.009}

test printed-comparison-short "a bench log without a copy's step fails" -body {
    printed_comparison [regsub -all -line {^wide_k05_undershoot = .*$} [read_case compare_bench.log] ""]
} -returnCodes error -result "no wide_k05_undershoot printed"

test extracted-rows "each corner's copies, the one judged against and the advantages" -body {
    set figures [printed_comparison [read_case compare_bench.log]]
    set low $figures
    dict set low wide_k05 pm_min 40
    lassign [extracted_rows [dict create ss_hot $figures ss_cold $low] 45] rows words
    list $rows $words
} -result {{{ss_hot {171.4 / 123.5} {188.3 / 204.4, 83.7 deg} {178.6 / 190.7, 62.4 deg} {k = 0.5} 4.0 35.2}\
    {ss_cold {171.4 / 123.5} {188.3 / 204.4, 83.7 deg} {178.6 / 190.7, 40.0 deg} {k = 0.2} 9.0 39.6}}\
    {k = 0.5 at ss_hot; k = 0.2 at ss_cold}}

test extracted-rows-none "a corner where no equal-supply copy is stable fails" -body {
    set figures [printed_comparison [read_case compare_bench.log]]
    dict set figures wide pm_min 44.9
    dict set figures wide_k05 pm_min 40
    extracted_rows [dict create ss_hot $figures] 45
} -returnCodes error -result "the compare bench at ss_hot: no equal-supply copy reaches 45 deg of phase margin"

test reads-range "a bench reads rng beyond its own default" -body {
    list [reads_range ".param vdd=1.8 rng=1\n.param ibn_ua={1.0 + 0.8*rng}\n"] [reads_range ".param vdd=1.8 rng=1\nv1 a 0 {vdd}\n"] \
        [reads_range [read_file $root/benches/block_ea.sp]] [reads_range [read_file $root/benches/block_miller.sp]]
} -result {1 0 1 0}

test printed-values "every printed figure is kept, numeric or not" -body {
    printed_values "gm_us = 99.6\noffset_mv = none\nDoing analysis at TEMP = 27\n"
} -result {gm_us 99.6 offset_mv none}

test list-table "a list table in reStructuredText" -body {
    list_table "Title" {A B} {{1 {}}}
} -result ".. list-table:: Title\n   :header-rows: 1\n\n   * - A\n     - B\n   * - 1\n     -\n"

test pool "jobs run side by side, each status and log in order" -body {
    set folder [file join $root build tests]
    set statuses [run_pool [list [list $folder {sh -c "echo one"} $folder/pool_one.log] \
        [list $folder {sh -c "echo two; exit 3"} $folder/pool_two.log] \
        [list $folder {sh -c "echo three"} $folder/pool_three.log]] 2]
    list $statuses [string trim [read_file $folder/pool_one.log]] [lindex [split [read_file $folder/pool_two.log] \n] 0] \
        [string trim [read_file $folder/pool_three.log]]
} -result {{0 1 0} one two three}

# mismatch statistics

test statistics-known "mean, sample sigma and both ends of four values" -body {
    set statistics [sample_statistics {1.0 4.0 2.0 3.0}]
    list [dict get $statistics mean] [format %.4f [dict get $statistics sigma]] \
        [dict get $statistics min] [dict get $statistics max]
} -result {2.5 1.2910 1.0 4.0}

test statistics-order "the ends do not depend on the order" -body {
    set rising [sample_statistics {1.39 1.41}]
    set falling [sample_statistics {1.41 1.39}]
    list [dict get $rising min] [dict get $falling min] [dict get $rising max] [dict get $falling max]
} -result {1.39 1.39 1.41 1.41}

test statistics-garbled "a sample that is no number fails" -body {
    sample_statistics {1.40 nan 1.41}
} -returnCodes error -result "not a number: nan"

test statistics-one "one sample is no mismatch run" -body {
    sample_statistics {1.40}
} -returnCodes error -match glob -result "*at least two samples*"

# datasheet

test spread-lower "least, worst at tt and greatest of a lower limit, in either order" -body {
    set entries {{"tt rng=0 vdd=1.7" 1.4022} {"ss_cold rng=1 vdd=1.7" 1.3989} {"tt rng=1 vdd=1.7" 1.4004}
        {"ff_cold rng=0 vdd=1.95" 1.4054}}
    list [spread $entries {1.365 ""}] [spread [lreverse $entries] {1.365 ""}]
} -result {{1.3989 1.4004 1.4054} {1.3989 1.4004 1.4054}}

test spread-upper "the worst at tt of an upper limit is the largest there, in either order" -body {
    set entries {{"tt sample 1" 145.7} {"ss_hot" 181.3} {"tt sample 2" 133.3} {"ff_cold" 103.4}}
    list [spread $entries {"" 250}] [spread [lreverse $entries] {"" 250}]
} -result {{103.4 145.7 181.3} {103.4 145.7 181.3}}

test spread-both "the worst of a two-sided limit is the nearest to either side" -body {
    set entries {{"tt rng=0, 3sigma of 30 samples" 1.3895} {"tt rng=0, 3sigma of 30 samples" 1.4232}}
    list [spread $entries {1.365 1.435}] [spread [lreverse $entries] {1.365 1.435}]
} -result {{1.3895 1.4232 1.4232} {1.3895 1.4232 1.4232}}

test spread-no-typical "a row that never ran at tt has no typical value" -body {
    spread {{"ss_hot rng=1" 3.92}} {100 ""}
} -result {3.92 {} 3.92}

test spread-garbled "a value that is no number fails" -body {
    spread {{tt 1.4} {ss_hot 1.4x}} {1.365 ""}
} -returnCodes error -result "not a number: 1.4x"

test limit-garbled "a limit that is not read fails" -body {
    limit_bounds "below 250"
} -returnCodes error -result "unreadable limit: below 250"

set datasheet_row {name fast_undershoot about "Fast undershoot" figure step_fast.undershoot limit "at most 250"
    unit mV where ss_hot status "met on the schematic" file signoff/ldo.limits.toml
    values {{tt 138.2 schematic} {ss_hot 173.6 schematic} {ff_cold 108.0 schematic}}}

test characteristic-row "the run and the view reach the table row" -body {
    characteristic_row $datasheet_row "signoff run signoff/ldo.toml" "extracted leaves"
} -result {{Fast undershoot} 108 138.2 173.6 mV {at most 250 mV} ss_hot met {signoff run signoff/ldo.toml, extracted leaves}}

set agreement_ldo {rows {
    {name model_agreement limit "at most 20" unit % values {{"ss_hot" 3.0 schematic} {"tt" 3.7 schematic}}}
    {name vout_low limit "at least 1.365" unit V values {{"tt" 1.40 schematic}}}
    {name model_overshoot_agreement limit "at most 20" unit % values {{"tt" 4.2 schematic} {"ss_hot" 9.6 schematic}}}}}

test agreement-rows "each corner's undershoot and overshoot error, whichever order the values come in" -body {
    agreement_rows $agreement_ldo {tt {} ss_hot {}}
} -result {{tt 3.7 4.2 {at most 20 %}} {ss_hot 3.0 9.6 {at most 20 %}}}

test agreement-missing "a corner without an overshoot error, or no overshoot row, fails" -body {
    set ldo $agreement_ldo
    set rows [dict get $ldo rows]
    lset rows 2 [dict replace [lindex $rows 2] values {{"tt" 4.2 schematic}}]
    list [catch {agreement_rows [dict replace $ldo rows $rows] {tt {} ss_hot {}}} message] $message \
        [catch {agreement_rows [dict replace $ldo rows [lrange $rows 0 1]] {tt {}}} message] $message
} -result {1 {build/signoff/ldo/spec/values.csv has no model_overshoot_agreement at ss_hot} 1 {signoff/ldo.toml has no row model_overshoot_agreement}}

test characteristic-model "a row of the model bench is tagged model" -body {
    lindex [characteristic_row [dict merge $datasheet_row {figure model.model_err_pct}] "signoff run signoff/ldo.toml" "extracted leaves"] end
} -result {signoff run signoff/ldo.toml, model}

test characteristic-layout "a value on a layout netlist is tagged extracted, pending rows say so" -body {
    set row [dict merge $datasheet_row {values {{tt 1.56 layout}} pending "not yet"}]
    lrange [characteristic_row $row "signoff run signoff/core.toml" schematic] end-1 end
} -result {{met, pending} {signoff run signoff/core.toml, extracted}}

test characteristic-netlist "a value on an unknown netlist fails" -body {
    characteristic_row [dict merge $datasheet_row {values {{tt 1.56 spice}}}] "signoff run signoff/ldo.toml" schematic
} -returnCodes error -result "row fast_undershoot has a value on an unknown netlist spice"

test circuit-view "the drawn leaves are extracted unless the report lists them as SPICE netlists" -body {
    set note ": simulated from the SPICE netlist, with no layout extracted"
    list [circuit_view [dict create checks [dict create spec [dict create notes [list "mismatch was not simulated"]]]]] \
        [circuit_view [dict create checks [dict create spec [dict create notes [list "ldo_bias, ldo_ea$note"]]]]]
} -result {{extracted leaves} schematic}

test report-missing "a missing report fails" -body {
    read_report absent
} -returnCodes error -result "no build/signoff/absent/report.json (run make test, or signoff run signoff/absent.toml)"

test values-read "values with a comma inside quotes are read" -body {
    parse_values "row,where,value,unit,netlist\nvout_mismatch,\"tt rng=0, 3sigma of 30 samples\",1.4232,V,schematic\n" values.csv
} -result {vout_mismatch {{{tt rng=0, 3sigma of 30 samples} 1.4232 schematic}}}

test values-garbled "a garbled value line fails" -body {
    parse_values "row,where,value,unit,netlist\nvout_low,tt,1.40,V,schematic\nvout_low,ss_cold,1.3x,V,schematic\n" values.csv
} -returnCodes error -result "unreadable line 3 in values.csv: vout_low,ss_cold,1.3x,V,schematic"

test values-header "values without their header fail" -body {
    parse_values "vout_low,tt,1.40,V,schematic\n" values.csv
} -returnCodes error -result "values.csv has no header row,where,value,unit,netlist"

test table-garbled "a table line with a cell missing fails" -body {
    parse_table "$table_header\n|---|---|---|---|---|---|---|---|\n| Output | at most 1.435 | 1.4082 | V | ss_hot | 1.4016 | met |\n" table.md
} -returnCodes error -result "unreadable line 3 in table.md: | Output | at most 1.435 | 1.4082 | V | ss_hot | 1.4016 | met |"

test model-garbled "a model figure line of another form fails" -body {
    parse_assignments "model_err_pct = 8.5\nreadout_pulses: 1000\n" figures.txt
} -returnCodes error -result "unreadable line 2 in figures.txt: readout_pulses: 1000"

test model-missing "a missing model run fails" -body {
    read_model [file join $root build tests absent_model]
} -returnCodes error -result "no build/tests/absent_model/figures.txt (run make model)"

test series-garbled "a waveform line without two numbers fails" -body {
    parse_series "time_s,vout_v\n1e-9,1.40\n2e-9\n" step.csv 2
} -returnCodes error -result "unreadable line 3 in step.csv: 2e-9"

set outside_text "# written by make outside (scripts/outside.tcl)\n$outside_header\nvref_zero,vref at 0 V,tt,0.000,0.020,1.400,yes,\nstartup,normal start-up,tt,1.400,1.480,1.400,yes,vout peaks at 1.480 V\n"

test outside-hazard "each hazard is stated with its value" -body {
    lindex [outside_words [parse_outside $outside_text outside.csv]] 1
} -result "In the case startup (normal start-up, tt) vout reaches 1.480 V, above the 1.435 V upper limit of the output."

test outside-garbled "a case line with a garbled voltage fails" -body {
    parse_outside [string map {0.020 0.02O} $outside_text] outside.csv
} -returnCodes error -result "unreadable line 3 in outside.csv: vref_zero,vref at 0 V,tt,0.000,0.02O,1.400,yes,"

test outside-generator "a file without its generator line fails" -body {
    parse_outside [join [lrange [split $outside_text \n] 1 end] \n] outside.csv
} -returnCodes error -result "outside.csv does not begin with its generator line"

test outside-flag "a hazard that disagrees with the voltages fails, either way" -body {
    list [catch {outside_words [parse_outside [string map {",yes,vout peaks at 1.480 V" ",yes,"} $outside_text] outside.csv]} message] $message \
        [catch {outside_words [parse_outside [string map {"1.400,yes,\n" "1.400,yes,vout high\n"} $outside_text] outside.csv]} message] $message
} -result {1 {doc/outside.csv: case startup names no hazard with vout up to 1.480 V} 1 {doc/outside.csv: case vref_zero names a hazard with vout up to 1.400 V}}

test outside-recovers "a recovery flag that is neither yes nor no fails" -body {
    parse_outside [string map {"1.480,1.400,yes," "1.480,1.400,maybe,"} $outside_text] outside.csv
} -returnCodes error -match glob -result "unreadable line 4 in outside.csv: *"

test deck-anchor "lines go after the anchor, and a missing anchor fails" -body {
    list [add_lines "tran 2n 36u\nmeas x" "tran 2n 36u" {"wrdata step.txt v(vout)"}] \
        [catch {add_lines "tran 1n 10u" "tran 2n 36u" {wrdata}} message] $message
} -result [list "tran 2n 36u\nwrdata step.txt v(vout)\nmeas x" 1 {0 lines "tran 2n 36u" in the deck, expected one}]

# cases outside the specification

test outside-measures "the outside cases' measures on a known output" -body {
    set values [control_run outside/startup outside_known "vdd=1.8" [read_case outside_output.spice]]
    list [near [dict get $values vout_during] 0.25 1e-3] [near [dict get $values vout_peak] 1.5 1e-3] [near [dict get $values vout_peak_us] 45 0.05] \
        [near [dict get $values vout_after] 1.41 1e-3] [near [dict get $values vout_after_min] 1.39 1e-3] \
        [near [dict get $values vout_after_max] 1.41 1e-3]
} -result {1 1 1 1 1 1}

test outside-measures-no-output "a run without vout fails" -body {
    control_run outside/startup outside_no_output "vdd=1.8" [string map {"v_vout vout" "v_vout out" "r_vout vout" "r_vout out"} \
        [read_case outside_output.spice]]
} -returnCodes error -match glob -result "ngspice failed in outside_no_output*"

set outside_log "vout_during = 0.2512\nvout_peak = 1.4823\nvout_peak_us = 8.21\nvout_after = 1.4031\nvout_after_min = 1.4029\nvout_after_max = 1.4034\n"

test outside-row "a case that peaks above the window and recovers" -body {
    outside_row startup "normal start-up" tt $outside_log
} -result "startup,normal start-up,tt,0.251,1.482,1.403,yes,vout peaks at 1.482 V at 8.2 us above the 1.435 V top of the output window"

test outside-row-low "a case that stays low neither recovers nor names a hazard" -body {
    outside_row vref_zero "reference at 0 V" tt [string map {1.4823 1.4349 1.4029 0.7012 1.4034 1.3651} $outside_log]
} -result "vref_zero,reference at 0 V,tt,0.251,1.435,1.403,no,"

test outside-row-high "a case that settles above the window does not recover" -body {
    outside_row range_floating "range open" tt [string map {1.4034 1.4351} $outside_log]
} -result "range_floating,range open,tt,0.251,1.482,1.403,no,vout peaks at 1.482 V at 8.2 us above the 1.435 V top of the output window"

test outside-row-missing "a figure that was not printed fails" -body {
    outside_row startup "normal start-up" tt [string map {"vout_peak = 1.4823\n" ""} $outside_log]
} -returnCodes error -result "no figure vout_peak was printed"

test outside-row-garbled "a figure that is no number fails" -body {
    outside_row startup "normal start-up" tt [string map {1.4823 1.48x3} $outside_log]
} -returnCodes error -match glob -result "*no numeric value*"

test outside-row-swapped "an end window whose minimum is above its maximum fails" -body {
    outside_row startup "normal start-up" tt [string map {1.4029 1.4034 1.4034 1.4029} $outside_log]
} -returnCodes error -result "case startup: vout_after_min 1.4034 above vout_after_max 1.4029"

test outside-row-comma "a condition with a comma fails" -body {
    outside_row startup "start-up, light load" tt $outside_log
} -returnCodes error -result "field \"start-up, light load\" of case startup does not fit a csv column"

test outside-table "header lines and one row a case" -body {
    split [outside_table {a,b c}] \n
} -result {{# written by make outside (scripts/outside.tcl)} case,condition,corner,vout_during_v,vout_peak_v,vout_after_v,recovers,hazard a,b c {}}

# schematics typed out by their scripts

test schematics-current "each typed-out schematic is what its script writes" -body {
    set folder [file join $root build tests schematics]
    file mkdir $folder
    set cells {}
    set stale {}
    foreach script [lsort [glob -nocomplain $root/xschem/*.tcl]] {
        set cell [file rootname [file tail $script]]
        lappend cells $cell
        file delete $folder/$cell.sch
        exec tclsh $script $folder
        if {[read_file $folder/$cell.sch] ne [read_file $root/xschem/$cell.sch]} {
            lappend stale $cell.sch
        }
    }
    list $cells $stale
} -result {{ldo_divider ldo_pass} {}}


test fingers-joined "parallel fingers of either orientation become one instance with m and mult" -body {
    set lines [split [join_fingers [read_case fingers_extracted.spice]] \n]
    lsearch -all -inline -regexp $lines {^X}
} -result {{X0 vin pg vout vin sky130_fd_pr__pfet_01v8 ad=0.866667 pd=9.58 as=0.65 ps=9.58 w=4.5 l=0.15 mult=3 m=3} {X3 gnd pg gnd gnd sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.5 mult=1 m=1} {X4 vout vin gnd sky130_fd_pr__res_high_po_1p41 l=18.3} {X5 pg vout sky130_fd_pr__cap_mim_m3_1 l=10 w=10}}

test fingers-kept "the header, capacitors and end of the subcircuit are kept" -body {
    set lines [split [join_fingers [read_case fingers_extracted.spice]] \n]
    lsearch -all -inline -regexp $lines {^[^X]}
} -result {{* ldo_test, extracted by Magic} {.subckt ldo_test vin pg vout gnd} {Cw0 pg vin 1.2e-15} {.ends ldo_test}}

test fingers-unreadable "a transistor without its areas is an error" -body {
    join_fingers "X0 vout pg vin vin sky130_fd_pr__pfet_01v8 w=4.5 l=0.15"
} -returnCodes error -result "transistor without ad: X0 vout pg vin vin sky130_fd_pr__pfet_01v8 w=4.5 l=0.15"

test fingers-multiplied "a transistor that already carries m is an error" -body {
    join_fingers "X0 vout pg vin vin sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 w=4.5 l=0.15 m=2"
} -returnCodes error -result "transistor already multiplied: X0 vout pg vin vin sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=1 ps=1 w=4.5 l=0.15 m=2"

source $root/tests/model.tcl

set failed [llength $tcltest::numTests(Failed)]
puts "[set tcltest::numTests(Passed)] passed, [set tcltest::numTests(Failed)] failed"
exit [expr {$tcltest::numTests(Failed) > 0}]
