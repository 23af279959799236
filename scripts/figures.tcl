# figures printed by the benches as "name = number"

set bench_figures {
    dc {vout_min vout_max vout_nom}
    stb {pm_min gain_margin unity_gain_hz}
    pfloop {pull_gain push_gain load_gain pull_gain_off push_gain_off tail_peak_ua}
    step_fast {undershoot overshoot recovery}
    step_slow {undershoot overshoot}
    line {line_dv line_peak}
    noise {noise_uv}
    iq {iq_ua}
    psrr {psrr_100k}
    startup {t_start vout_peak}
    startup_late {t_start vout_peak}
    func {func_err iq_idle_ua iq_burst_ua iq_burst_excess_ua}
}

proc is_number {word} {
    return [expr {[string is double -strict $word] && $word eq [string trim $word]
        && ![string match -nocase *nan* $word] && ![string match -nocase *inf* $word]}]
}

# name -> value of every line "name = value"; a value that is no finite number is an error
proc read_figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![is_number $value]} {
                error "figure $name has no numeric value: $value"
            }
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# the named figures from a log, each required
proc bench_values {text wanted} {
    set found [read_figures $text]
    set values {}
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "no figure $name was printed"
        }
        dict set values $name [dict get $found $name]
    }
    return $values
}

# ngspice lines that void a run
proc run_errors {text} {
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|undefined parameter|failed!} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}
