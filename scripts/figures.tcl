# figures printed by the benches as "name = number"

set bench_figures {
    dc {vout_min vout_max vout_nom}
    stb {pm_min unity_gain_hz {gain_margin phase_min_above_unity}}
    pfloop {pull_gain push_gain load_gain pull_gain_off_50mv push_gain_off_50mv pull_gain_off_150mv push_gain_off_150mv tail_peak_ua idle_tail_ratio}
    step_fast {undershoot overshoot recovery ripple_mv}
    step_burst {undershoot overshoot recovery ripple_mv}
    step_slow {undershoot overshoot ripple_mv}
    line {line_dv line_peak}
    noise {noise_uv}
    iq {iq_ua}
    psrr {psrr_10k psrr_100k psrr_1m miller_alpha}
    startup {t_start vout_peak ripple_mv}
    startup_late {t_start vout_peak ripple_mv}
    func {func_err iq_idle_ua iq_burst_ua iq_burst_excess_ua ripple_mv}
}

proc is_number {word} {
    return [expr {[string is double -strict $word] && $word eq [string trim $word]
        && ![string match -nocase *nan* $word] && ![string match -nocase *inf* $word]}]
}

# true when a list holds exactly count words and every one is a number
proc numeric_words {words count} {
    if {[llength $words] != $count} {
        return 0
    }
    foreach word $words {
        if {![is_number $word]} {
            return 0
        }
    }
    return 1
}

# name value pairs of every line "name = value" in order, numeric or not
proc printed_pairs {text} {
    set pairs {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            lappend pairs [string tolower $name] $value
        }
    }
    return $pairs
}

proc printed_values {text} {
    return [dict create {*}[printed_pairs $text]]
}

# name -> value, where a value that is no finite number is an error
proc read_figures {text} {
    set pairs [printed_pairs $text]
    foreach {name value} $pairs {
        if {![is_number $value]} {
            error "figure $name has no numeric value: $value"
        }
    }
    return [dict create {*}$pairs]
}

# the named figures from a log, each required; of a group such as {gain_margin phase_min_above_unity}
# at least one is required
proc bench_values {text wanted} {
    set found [read_figures $text]
    set values {}
    foreach group $wanted {
        set present 0
        foreach name $group {
            if {[dict exists $found $name]} {
                dict set values $name [dict get $found $name]
                incr present
            }
        }
        if {!$present} {
            error "no figure [join $group { or }] was printed"
        }
    }
    return $values
}

# ngspice lines that void a run
proc run_errors {text} {
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small|no such vector|undefined parameter|failed!} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}
