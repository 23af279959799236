# figures of the added tails from the waveforms and sweeps that the decks write with wrdata

# a tail conducts from 1 uA, and a lag with only one of its two events reads as 1 ms
set tail_level 1e-6
set missing_lag_ns 1e6

# column name -> values, from a file written by wrdata with wr_singlescale and wr_vecnames
proc read_columns {path} {
    if {![file exists $path]} {
        error "no file [file tail $path]"
    }
    set lines [split [string trim [read_file $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![llength $names] || [is_number [lindex $names 0]]} {
        error "[file tail $path] has no header line"
    }
    set rows [lsearch -all -inline -not -regexp [lrange $lines 1 end] {^\s*$}]
    if {![llength $rows]} {
        error "[file tail $path] has no data"
    }
    set columns [lrepeat [llength $names] {}]
    foreach line $rows {
        set words [regexp -all -inline {\S+} $line]
        if {![numeric_words $words [llength $names]]} {
            error "unreadable line in [file tail $path]: $line"
        }
        for {set index 0} {$index < [llength $words]} {incr index} {
            lset columns $index end+1 [lindex $words $index]
        }
    }
    set result {}
    foreach name $names values $columns {
        dict set result [string tolower $name] $values
    }
    return $result
}

proc column {columns name} {
    if {![dict exists $columns $name]} {
        error "no column $name among [join [dict keys $columns] {, }]"
    }
    return [dict get $columns $name]
}

# the values from start to stop; a window with no sample fails
proc window_values {times values start stop} {
    set found {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend found $value
        }
    }
    if {![llength $found]} {
        error "no sample from $start to $stop s"
    }
    return $found
}

# times of the rises through a level, interpolated, that fall after start and up to stop
proc rises {times values level start stop} {
    set found {}
    set last_time ""
    foreach time $times value $values {
        if {$last_time ne "" && $last_value < $level && $value >= $level} {
            set crossing [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
            if {$crossing > $start && $crossing <= $stop} {
                lappend found $crossing
            }
        }
        set last_time $time
        set last_value $value
    }
    return $found
}

# the first time from start to stop at which the waveform is at or beyond the level, upward (sense 1)
# or downward (-1), interpolated; start itself when it is there already, and "" when it never is
proc first_reach {times values level sense start stop} {
    set last_time ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$time > $stop} {
            break
        }
        if {$sense * ($value - $level) >= 0} {
            if {$last_time eq ""} {
                return $time
            }
            return [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    return ""
}

proc larger {first second} {
    foreach value [list $first $second] {
        if {![is_number $value]} {
            error "not a number: $value"
        }
    }
    return [expr {$second > $first ? $second : $first}]
}

# edges as the deck echoes them, "edge NAME START RAMP_END STOP" in s, as name -> {start ramp_end stop}
proc echoed_windows {log kind count} {
    set windows {}
    foreach {line name times} [regexp -all -inline -line "^$kind\\s+(\\w+)\\s+(.*)\$" $log] {
        set times [string trim $times]
        if {![numeric_words $times $count]} {
            error "unreadable $kind line: $line"
        }
        dict set windows $name $times
    }
    if {![dict size $windows]} {
        error "the deck echoed no $kind line"
    }
    return $windows
}

# the largest count over edges and tails of firings that start after the edge's ramp: rises, up to the
# next edge, through half that tail's peak on the edge or through 1 uA, whichever is higher
proc late_firings {times currents edges} {
    global tail_level
    set worst 0
    foreach {edge window} $edges {
        lassign $window start ramp_end stop
        foreach current $currents {
            set peak [tcl::mathfunc::max {*}[window_values $times $current $start $stop]]
            set level [larger [expr {$peak / 2.0}] $tail_level]
            set worst [larger $worst [llength [rises $times $current $level $ramp_end $stop]]]
        }
    }
    return $worst
}

# fb at which the tail first carries 1 uA in a sweep out from balance, interpolated in the log of its
# current (weak inversion); "" when it never does
proc static_threshold {fb current} {
    global tail_level
    set last_fb ""
    foreach point $fb value $current {
        if {$value >= $tail_level} {
            if {$last_fb eq ""} {
                return $point
            }
            if {$last_value > 0} {
                set share [expr {log($tail_level / $last_value) / log($value / $last_value)}]
            } else {
                set share [expr {($tail_level - $last_value) / ($value - $last_value)}]
            }
            return [expr {$last_fb + $share * ($point - $last_fb)}]
        }
        set last_fb $point
        set last_value $value
    }
    return ""
}

# ns from fb passing the tail's static threshold (falling for pull, sense -1, rising for push, 1) to the
# tail carrying 1 uA, on one edge; 0 when neither happens or the tail leads, a large lag when one
# happens without the other
proc tail_lag_ns {times fb current threshold sense window} {
    global tail_level missing_lag_ns
    lassign $window start ramp_end stop
    set fired [first_reach $times $current $tail_level 1 $start $stop]
    set passed ""
    if {$threshold ne ""} {
        set passed [first_reach $times $fb $threshold $sense $start $stop]
    }
    if {$fired eq "" && $passed eq ""} {
        return 0
    }
    if {$fired eq "" || $passed eq ""} {
        return $missing_lag_ns
    }
    return [expr {max(0.0, 1e9 * ($fired - $passed))}]
}

# vout peak to peak over the last 2 us before each window's end, in mV, the largest
proc range_ripple_mv {times deviation windows} {
    set worst 0
    foreach {name window} $windows {
        lassign $window start stop
        set settle [expr {$stop - 2e-6}]
        if {$settle < $start} {
            error "window $name is shorter than 2 us"
        }
        set settled [window_values $times $deviation $settle $stop]
        set worst [larger $worst [expr {1000 * ([tcl::mathfunc::max {*}$settled] - [tcl::mathfunc::min {*}$settled])}]]
    }
    return $worst
}

# rises through 1 uA of either tail from each change to the end of its window, all counted
proc range_firings {times currents windows} {
    global tail_level
    set count 0
    foreach {name window} $windows {
        lassign $window start stop
        foreach current $currents {
            incr count [llength [rises $times $current $tail_level $start $stop]]
        }
    }
    return $count
}

# one sweep of fb from two written out from the same start, in rising fb
proc joined_sweep {down up} {
    set joined {}
    foreach name [dict keys $up] {
        set falling [lreverse [column $down $name]]
        dict set joined $name [concat [lrange $falling 0 end-1] [column $up $name]]
    }
    return $joined
}

# a column's value where another first passes a level, interpolated; "" when it never does
proc value_at {key values level} {
    foreach point $key value $values {
        if {[info exists last_point] && ($last_point - $level) * ($point - $level) <= 0 && $point != $last_point} {
            return [expr {$last_value + ($level - $last_point) * ($value - $last_value) / ($point - $last_point)}]
        }
        set last_point $point
        set last_value $value
    }
    return ""
}

# rest of each sensing node below the gate voltage at which its tail carries 1 uA, and the fb offset
# from balance at which it does, from sweeps of fb down and up from one start
proc sensing_figures {down up} {
    set sweep [joined_sweep $down $up]
    set fb [column $sweep fb]
    set balance [value_at [column $sweep pg_current] $fb 0]
    if {$balance eq ""} {
        error "the pg current never crosses zero over the sweep"
    }
    set figures {}
    foreach {tail part} [list pull $down push $up] {
        set current [column $part ${tail}_tail]
        set onset [static_threshold [column $part fb] $current]
        if {$onset eq ""} {
            error "the $tail tail never carries 1 uA over the sweep"
        }
        set gate [value_at [column $part fb] [column $part ${tail}_gate] $onset]
        set rest [value_at $fb [column $sweep ${tail}_sense] $balance]
        dict set figures ${tail}_rest_below_v [format %.6g [expr {$gate - $rest}]]
        dict set figures ${tail}_onset_mv [format %.6g [expr {1000 * ($onset - $balance)}]]
    }
    return $figures
}

# figures of the step benches: late firings on both edges, and in the fast range each tail's lag
proc step_figures {folder log lags} {
    set edges [echoed_windows $log edge 3]
    set run [read_columns $folder/tails.txt]
    set times [column $run time]
    set pull [column $run pull_tail]
    set push [column $run push_tail]
    set figures [dict create late_firings [late_firings $times [list $pull $push] $edges]]
    if {!$lags} {
        return $figures
    }
    foreach name {rise fall} {
        if {![dict exists $edges $name]} {
            error "the deck echoed no edge $name"
        }
    }
    set fb [column $run fb]
    set worst 0
    foreach {tail current sense edge} [list pull $pull -1 rise push $push 1 fall] {
        set sweep [read_columns $folder/threshold_$tail.txt]
        set threshold [static_threshold [column $sweep fb] [column $sweep ${tail}_tail]]
        set lag [tail_lag_ns $times $fb $current $threshold $sense [dict get $edges $edge]]
        dict set figures ${tail}_lag_ns [format %.6g $lag]
        set worst [larger $worst $lag]
    }
    dict set figures tail_lag_ns [format %.6g $worst]
    return $figures
}

# the figures that a bench's waveforms give, beside those that its deck prints
proc tail_figures {bench folder log} {
    switch -- $bench {
        step_fast - step_burst {
            return [step_figures $folder $log 1]
        }
        step_slow {
            return [step_figures $folder $log 0]
        }
        func {
            set windows [echoed_windows $log change 2]
            set run [read_columns $folder/range.txt]
            set times [column $run time]
            return [dict create \
                range_ripple_mv [format %.6g [range_ripple_mv $times [column $run deviation] $windows]] \
                range_firings [range_firings $times [list [column $run pull_tail] [column $run push_tail]] $windows]]
        }
        block_ea {
            return [sensing_figures [read_columns $folder/sweep_down.txt] [read_columns $folder/sweep_up.txt]]
        }
    }
    return {}
}
