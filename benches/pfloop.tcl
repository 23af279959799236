# positive-feedback loop gains of ldo_ea: one res_generic_m1 link at a time is swapped for a tian probe
# in a copy of the netlist, with the other loops closed

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/figures.tcl
source $root/scripts/files.tcl
source $root/scripts/devices.tcl

# links by the nets they join, sensing side first; devices are renumbered on an extracted core
set links {
    pull {pull_sense pull_gate}
    push {push_sense push_gate}
    load {side_b load_gate}
}
set fixed_gate ibn
set added_gates {push_gate pull_gate}

# control lines: two ac runs of the tian probe and the largest loop gain magnitude over 1 Hz to 1 GHz
proc tian_control {probe node} {
    return [join [list \
        "alterparam probe_v = 1" "alterparam probe_i = 0" "reset" "ac dec 40 1 1g" \
        "let v1 = v($node)" "let i1 = i($probe)" "set first = \$curplot" \
        "alterparam probe_v = 0" "alterparam probe_i = 1" "reset" "ac dec 40 1 1g" \
        "let v2 = v($node)" "let i2 = i($probe)" \
        "let loop = -1/(1 - 1/(2*(\{\$first\}.i1*v2 - \{\$first\}.v1*i2) + \{\$first\}.v1 + i2))" \
        "let loop_gain = vecmax(mag(loop))" "echo \"loop_gain = \$&loop_gain\""] \n]
}

# control lines: a transient, then the fixed and the added tail currents averaged over its last window
proc idle_control {fixed added step stop from} {
    set lines [list "tran $step $stop"]
    foreach {name sources} [list fixed $fixed added $added] {
        if {[llength $sources]} {
            set currents {}
            foreach source $sources {
                lappend currents "i($source)"
            }
            lappend lines "let ${name}_current = [join $currents +]" \
                "meas tran ${name}_average avg ${name}_current from=$from to=$stop" \
                "let tail_${name}_ua = 1e6*${name}_average"
        } else {
            lappend lines "let tail_${name}_ua = 0"
        }
        lappend lines "echo \"tail_${name}_ua = \$&tail_${name}_ua\""
    }
    return [join $lines \n]
}

# whole tail over the fixed tail
proc tail_ratio {fixed added} {
    foreach value [list $fixed $added] {
        if {![is_number $value]} {
            error "not a number: $value"
        }
    }
    if {$fixed <= 0} {
        error "fixed tail current $fixed is not positive"
    }
    return [expr {($fixed + $added) / double($fixed)}]
}

proc largest {values} {
    if {![llength $values]} {
        error "no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![is_number $value]} {
            error "not a number: $value"
        }
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

proc run_deck {folder name text} {
    write_file $folder/$name.sp $text
    set status [catch {exec ngspice -b $folder/$name.sp > $folder/$name.log 2>@1} message]
    set bad [run_errors [read_file $folder/$name.log]]
    if {$status || [llength $bad]} {
        error "ngspice failed in $name: [lindex [concat $bad [list $message]] 0]"
    }
    return [read_figures [read_file $folder/$name.log]]
}

proc bench_deck {header cells levels sources body control} {
    return "* positive-feedback loop probe\n$header\n$cells\n$levels\n$sources\n$body\n.param probe_v=0 probe_i=0\n.control\n$control\n.endc\n.end\n"
}

# the regulator powered up with its main loop closed and the load stepped on at 15 us
proc idle_body {vdd rng load} {
    set range [expr {$rng * $vdd}]
    return [join [list \
        "v_in vin_source 0 pwl(0 0 1u 0 11u $vdd)" "r_in vin_source vin 0.1" \
        "v_range range_source 0 pwl(0 0 1u 0 11u $range)" "r_range range_source range 1k" \
        "i_load vout 0 pwl(0 50e-6 15u 50e-6 16u $load)" \
        "x_ldo vin vout 0 vref ibias range fb fb ldo_loop"] \n]
}

# fixed and added tail currents in uA at balance, from a netlist whose tails are sensed
proc idle_tails {folder name header cells levels sources vdd rng load fixed added} {
    set probes {}
    foreach group [list $fixed $added] {
        set names {}
        foreach source $group {
            lappend names v.x_ldo.xamp.$source
        }
        lappend probes $names
    }
    set control [idle_control {*}$probes 10n 40u 38u]
    set values [run_deck $folder $name [bench_deck $header $cells $levels $sources [idle_body $vdd $rng $load] $control]]
    return [list [dict get $values tail_fixed_ua] [dict get $values tail_added_ua]]
}

proc main {} {
    global root env links fixed_gate added_gates
    set folder $env(SIGNOFF_DIR)
    set header [read_file $env(SIGNOFF_HEADER)]
    set cells [join_continuations [read_file $env(SIGNOFF_NETLIST)]]
    set levels [read_file $root/spice/ldo_loop.spice]
    set sources [read_file $root/benches/sources.spice]
    set rng $env(SIGNOFF_RNG)
    set vdd $env(SIGNOFF_VDD)
    set full [expr {2e-3 + 8e-3 * $rng}]
    set supply "v_in vin_source 0 $vdd\nr_in vin_source vin 0.1\nv_range range_source 0 [expr {$rng * $vdd}]\nr_range range_source range 1k"

    # loop gains at light and full load; the main loop holds the operating point but is open for ac at fb,
    # so each probe sees its own loop and not the main loop through it
    set main_open "l_main_open fb_divider fb_amp 1g\nc_main_open fb_amp 0 1"
    foreach {loop nets} $links {
        set gains {}
        lassign [swap_link $cells ldo_ea {*}$nets] probed sensing driven
        foreach load [list 50e-6 $full] {
            set body "$supply\ni_load vout 0 $load\nx_ldo vin vout 0 vref ibias range fb_divider fb_amp ldo_loop\n$main_open"
            set control [tian_control v.x_ldo.xamp.v_loop_probe x_ldo.xamp.$driven]
            set values [run_deck $folder ${loop}_$load [bench_deck $header $probed $levels $sources $body $control]]
            lappend gains [dict get $values loop_gain]
        }
        puts "${loop}_gain = [largest $gains]"
    }

    # tail loops with fb held 50 and 150 mV either side of vref, and the added tails' current at 150 mV
    set peaks {}
    foreach loop {pull push} {
        lassign [dict get $links $loop] sensing_net driven_net
        lassign [swap_link $cells ldo_ea $sensing_net $driven_net] probed sensing driven
        lassign [sense_tails $probed ldo_ea [list $driven_net] tail_sense] probed tails
        if {![llength $tails]} {
            error "no tail device has its gate on $driven_net"
        }
        set currents {}
        foreach source $tails {
            lappend currents "i(v.x_ldo.xamp.$source)"
        }
        foreach size {50 150} {
            set gains {}
            foreach offset [list -$size $size] {
                set held [expr {0.7 + $offset / 1000.0}]
                set body "$supply\ni_load vout 0 50e-6\nv_fb fb_source 0 $held\nr_fb fb_source fb_held 10k\nx_ldo vin vout 0 vref ibias range fb_divider fb_held ldo_loop"
                set control "op\nlet tail_current = 1e6*([join $currents +])\necho \"tail_current = \$&tail_current\"\n"
                append control [tian_control v.x_ldo.xamp.v_loop_probe x_ldo.xamp.$driven]
                set values [run_deck $folder ${loop}_off_${offset}mv [bench_deck $header $probed $levels $sources $body $control]]
                lappend gains [dict get $values loop_gain]
                if {$size == 150} {
                    lappend peaks [dict get $values tail_current]
                }
            }
            puts "${loop}_gain_off_${size}mv = [largest $gains]"
        }
    }
    puts "tail_peak_ua = [largest $peaks]"

    # whole tail over the fixed tail at balance, main loop closed
    lassign [sense_tails $cells ldo_ea [list $fixed_gate] fixed_sense] sensed fixed
    lassign [sense_tails $sensed ldo_ea $added_gates added_sense] sensed added
    if {![llength $fixed] || ![llength $added]} {
        error "[llength $fixed] fixed and [llength $added] added tail devices found on the tail net"
    }
    set ratios {}
    foreach load [list 50e-6 $full] {
        lassign [idle_tails $folder idle_$load $header $sensed $levels $sources $vdd $rng $load $fixed $added] \
            fixed_ua added_ua
        puts "idle at $load A: fixed tail $fixed_ua uA, added tails $added_ua uA"
        lappend ratios [tail_ratio $fixed_ua $added_ua]
    }
    puts "idle_tail_ratio = [format %.5g [largest $ratios]]"
}

if {[info exists argv0] && [file tail $argv0] eq "pfloop.tcl"} {
    if {[catch main message]} {
        puts stderr "pfloop: $message"
        exit 1
    }
}
