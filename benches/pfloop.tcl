# positive-feedback loop gains of ldo_ea: one res_generic_m1 link at a time is swapped for a tian probe
# in a copy of the netlist, with the other loops closed

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/scripts/figures.tcl
source $root/scripts/files.tcl

set links {pull r_link_pull push r_link_push load r_link_load}

# one element a line
proc join_continuations {text} {
    return [regsub -all {\n\+} $text " "]
}

# the lines of one subcircuit's body, as {start end} line indices
proc subcircuit_range {lines cell} {
    set start -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set words [string tolower [lindex $lines $index]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set start $index
        } elseif {$start >= 0 && [lindex $words 0] eq ".ends"} {
            return [list $start $index]
        }
    }
    error "no subcircuit $cell"
}

# the link's two nets {sensing driven}; the driven one reaches only gates, so a link drawn the other
# way round is turned back rather than probed backwards
proc link_nets {lines link} {
    foreach line $lines {
        if {[string tolower [lindex $line 0]] eq $link} {
            set nets [lrange $line 1 2]
            foreach net $nets {
                set channel 0
                foreach other $lines {
                    if {[string match -nocase x* [lindex $other 0]] && [string match -nocase *fet* [lindex $other 5]]
                            && $net in [list [lindex $other 1] [lindex $other 3]]} {
                        incr channel
                    }
                }
                dict set channels $net $channel
            }
            lassign $nets first second
            if {[dict get $channels $first] == 0 && [dict get $channels $second] > 0} {
                return [list $second $first]
            }
            if {[dict get $channels $second] == 0 && [dict get $channels $first] > 0} {
                return [list $first $second]
            }
            error "link $link joins $first and $second, and neither is a gate-only net beside a driven one"
        }
    }
    error "no link $link"
}

# the netlist with one link replaced by a probe: the series source points at the driven gate,
# and the test current goes into it, as at the main loop's fb break
proc swap_link {text cell link} {
    set lines [split [join_continuations $text] \n]
    lassign [subcircuit_range $lines $cell] start end
    set body [lrange $lines $start $end]
    lassign [link_nets $body $link] sensing driven
    set found 0
    set out [lrange $lines 0 $start]
    foreach line [lrange $lines $start+1 $end] {
        if {[string tolower [lindex $line 0]] eq $link && [incr found] == 1} {
            lappend out "v_loop_probe $driven $sensing dc 0 ac {probe_v}" "i_loop_probe 0 $driven dc 0 ac {probe_i}"
            continue
        }
        lappend out $line
    }
    if {$found != 1} {
        error "link $link found $found times in $cell"
    }
    return [list [join [concat $out [lrange $lines $end+1 end]] \n] $sensing $driven]
}

# a 0 V source in the drain of every MOS whose gate is the given net, to read the added tail's current
proc sense_drains {text cell gate} {
    set lines [split $text \n]
    lassign [subcircuit_range $lines $cell] start end
    set count 0
    for {set index $start} {$index < $end} {incr index} {
        set line [lindex $lines $index]
        if {[string match -nocase x* [lindex $line 0]] && [string match -nocase *fet* [lindex $line 5]]
                && [lindex $line 2] eq $gate} {
            set drain [lindex $line 1]
            lset lines $index [lreplace $line 1 1 tail_sense_$count]
            set lines [linsert $lines [expr {$index + 1}] "v_tail_sense_$count $drain tail_sense_$count 0"]
            incr index
            incr end
            incr count
        }
    }
    if {!$count} {
        error "no transistor in $cell has its gate on $gate"
    }
    return [list [join $lines \n] $count]
}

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
    set log [read_file $folder/$name.log]
    if {$status || [llength [set bad [run_errors $log]]]} {
        error "ngspice failed in $name: [lindex [concat $bad [list $message]] 0]"
    }
    return [read_figures $log]
}

proc bench_deck {header cells levels sources body control} {
    return "* positive-feedback loop probe\n$header\n$cells\n$levels\n$sources\n$body\n.param probe_v=0 probe_i=0\n.control\n$control\n.endc\n.end\n"
}

proc main {} {
    global root env links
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
    foreach {loop link} $links {
        set gains {}
        lassign [swap_link $cells ldo_ea $link] probed sensing driven
        foreach load [list 50e-6 $full] {
            set body "$supply\ni_load vout 0 $load\nx_ldo vin vout 0 vref ibias range fb_divider fb_amp ldo_loop\n$main_open"
            set control [tian_control v.x_ldo.xamp.v_loop_probe x_ldo.xamp.$driven]
            set values [run_deck $folder ${loop}_$load [bench_deck $header $probed $levels $sources $body $control]]
            lappend gains [dict get $values loop_gain]
        }
        puts "${loop}_gain = [largest $gains]"
    }

    # tail loops with fb held 150 mV either side of vref, and the added tails' current there
    set peaks {}
    foreach {loop link} [lrange $links 0 3] {
        set gains {}
        lassign [swap_link $cells ldo_ea $link] probed sensing driven
        lassign [sense_drains $probed ldo_ea $driven] probed count
        set currents {}
        for {set index 0} {$index < $count} {incr index} {
            lappend currents "i(v.x_ldo.xamp.v_tail_sense_$index)"
        }
        foreach offset {-0.15 0.15} {
            set body "$supply\ni_load vout 0 50e-6\nv_fb fb_source 0 [expr {0.7 + $offset}]\nr_fb fb_source fb_held 10k\nx_ldo vin vout 0 vref ibias range fb_divider fb_held ldo_loop"
            set control "op\nlet tail_current = 1e6*([join $currents +])\necho \"tail_current = \$&tail_current\"\n"
            append control [tian_control v.x_ldo.xamp.v_loop_probe x_ldo.xamp.$driven]
            set values [run_deck $folder ${loop}_off_$offset [bench_deck $header $probed $levels $sources $body $control]]
            lappend gains [dict get $values loop_gain]
            lappend peaks [dict get $values tail_current]
        }
        puts "${loop}_gain_off = [largest $gains]"
    }
    puts "tail_peak_ua = [largest $peaks]"
}

if {[info exists argv0] && [file tail $argv0] eq "pfloop.tcl"} {
    if {[catch main message]} {
        puts stderr "pfloop: $message"
        exit 1
    }
}
