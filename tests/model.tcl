# behavioural model: fit, measurement and the model itself on known cases

source $root/scripts/model.tcl

set model_folder [file join $root build tests model]
file delete -force $model_folder
file mkdir $model_folder

# a model that reduces to one RC at vout: the pass device is 1 kohm whatever its gate, nothing couples pg to
# vout, and the divider is 2 Mohm, so tau = 100 pF x (1 kohm || 2 Mohm); pg alone sees 1 pF and the class-A
# stage, which saturates at once, with no added tails
set rc_parameters {}
foreach range {slow fast} {
    dict set rc_parameters amp_gm_$range 1.0
    dict set rc_parameters amp_gain_$range 1e9
    dict set rc_parameters amp_pole_$range 1e9
    dict set rc_parameters amp_cin_$range 0
    dict set rc_parameters amp_cout_$range 0
    dict set rc_parameters amp_offset_$range 0
    dict set rc_parameters class_a_push_$range 10e-6
    dict set rc_parameters class_a_pull_$range 30e-6
    foreach tail {push pull} {
        dict set rc_parameters ${tail}_rise_$range 1e-9
        dict set rc_parameters ${tail}_seed_$range 1e-12
        dict set rc_parameters ${tail}_fall_$range 1e-9
    }
    dict set rc_parameters preload_current_$range 0
}
dict set rc_parameters ground_current_slow 16e-6
dict set rc_parameters ground_current_fast 51e-6
foreach {name value} {amp_hold 0.9 miller_cc 1e-15 miller_cd 0 miller_rz 1e12 divider_top 1e6 divider_bottom 1e6
        divider_cff 0 divider_cout 0 divider_cfb 1e-12 load_cap 100e-12 wire_pg 0 wire_vout 0 wire_fb 0} {
    dict set rc_parameters $name $value
}
set rc_pass {vsg_step 2.0 vsd_step 2.0 table {{0 2e-3} {0 2e-3}} caps {2.0 {{0 1e-12 0 0} {2.0 1e-12 0 0}}}}
set rc_tails {step 0.001 slow {push {0 0} pull {0 0}} fast {push {0 0} pull {0 0}}}
write_file $model_folder/rc.par [parameter_text "one RC" $rc_parameters $rc_pass $rc_tails]

if {[catch {build_model $model_folder} model_binary]} {
    set model_binary ""
}

proc model_case {name parameters points interval} {
    global model_binary model_folder
    set stimulus ""
    foreach point $points {
        append stimulus [join $point " "] \n
    }
    run_model $model_binary $model_folder $name $parameters $stimulus $interval
}

# last row at or before a time
proc record_at {rows at} {
    return [lindex $rows [expr {[record_index $rows $at] - 1}]]
}

proc model_ground_current {name} {
    if {![regexp {ground current (\S+) A} [read_file $::model_folder/$name.log] -> current]} {
        error "no ground current in $name.log"
    }
    return $current
}

test model-builds "verilator builds the model and its bench" -body {
    file executable $model_binary
} -result 1

test model-rc "a load step into one RC reaches 1 - 1/e of its change after one time constant" -body {
    set rows [model_case rc $model_folder/rc.par {
        {0 0.3e-3 1.8 0.5 1} {1e-6 0.3e-3 1.8 0.5 1} {1.000001e-6 0.8e-3 1.8 0.5 1} {2e-6 0.8e-3 1.8 0.5 1}
    } 1e-9]
    set resistance [expr {1.0 / (1 / 1e3 + 1 / 2e6)}]
    set start [expr {1.8 * $resistance / 1e3 - 0.3e-3 * $resistance}]
    set final [expr {1.8 * $resistance / 1e3 - 0.8e-3 * $resistance}]
    set tau [expr {100e-12 * $resistance}]
    set share [expr {($start - [lindex [record_at $rows [expr {1e-6 + $tau}]] 1]) / ($start - $final)}]
    list [near [lindex [record_at $rows 1e-6] 1] $start 1e-4] [near $share [expr {1 - exp(-1)}] 0.01] \
        [near [lindex $rows end 1] $final 1e-3] [near [model_ground_current rc] 51e-6 1e-9]
} -result {1 1 1 1}

test model-slew "pull lowers pg at 30 uA into 1 pF, push raises it at 10 uA, in the slow range" -body {
    set rows [model_case slew $model_folder/rc.par {
        {0 0.3e-3 1.8 0.5 0} {100e-9 0.3e-3 1.8 0.5 0} {100.001e-9 0.3e-3 1.8 1.0 0} {120e-9 0.3e-3 1.8 1.0 0}
        {120.001e-9 0.3e-3 1.8 0.5 0} {150e-9 0.3e-3 1.8 0.5 0}
    } 1e-9]
    set pull [expr {([lindex [record_at $rows 115e-9] 4] - [lindex [record_at $rows 105e-9] 4]) / 10e-9}]
    set push [expr {([lindex [record_at $rows 145e-9] 4] - [lindex [record_at $rows 125e-9] 4]) / 20e-9}]
    list [near [lindex [record_at $rows 99e-9] 4] 1.8 1e-6] [near $pull -30e6 0.3e6] [near $push 10e6 0.1e6] \
        [near [model_ground_current slew] 16e-6 1e-9]
} -result {1 1 1 1}

test model-missing-file "a missing parameter file stops the model" -body {
    model_case missing $cases/absent.par {{0 0.3e-3 1.8 0.5 1} {10e-9 0.3e-3 1.8 0.5 1}} 1e-9
} -returnCodes error -match glob -result "model run missing failed: *cannot open parameter file*"

test model-garbled-file "an unreadable value stops the model" -body {
    model_case garbled $cases/model_garbled.par {{0 0.3e-3 1.8 0.5 1} {10e-9 0.3e-3 1.8 0.5 1}} 1e-9
} -returnCodes error -match glob -result "model run garbled failed: *unreadable line*amp_pole_slow = 1.0e9x*"

test model-lacking-parameter "a parameter file without Rz stops the model" -body {
    write_file $model_folder/no_rz.par [parameter_text "no Rz" [dict remove $rc_parameters miller_rz] $rc_pass $rc_tails]
    model_case no_rz $model_folder/no_rz.par {{0 0.3e-3 1.8 0.5 1} {10e-9 0.3e-3 1.8 0.5 1}} 1e-9
} -returnCodes error -match glob -result "model run no_rz failed: *has no miller_rz*"

test model-short-table "a pass table with an entry missing stops the model" -body {
    set text [parameter_text "short table" $rc_parameters $rc_pass $rc_tails]
    write_file $model_folder/short.par [regsub -line {^pass_current 1 1 = .*\n} $text ""]
    model_case short $model_folder/short.par {{0 0.3e-3 1.8 0.5 1} {10e-9 0.3e-3 1.8 0.5 1}} 1e-9
} -returnCodes error -match glob -result "model run short failed: *lacks pass current 3 of 4*"

test model-short-tail "a tail table with an entry missing stops the model" -body {
    set text [parameter_text "short tail" $rc_parameters $rc_pass $rc_tails]
    write_file $model_folder/short_tail.par [regsub -line {^pull_level 1 0 = .*\n} $text ""]
    model_case short_tail $model_folder/short_tail.par {{0 0.3e-3 1.8 0.5 1} {10e-9 0.3e-3 1.8 0.5 1}} 1e-9
} -returnCodes error -match glob -result "model run short_tail failed: *lacks tail level 2 of 4*"

test model-garbled-tail "a tail level of a third range or below zero stops the model" -body {
    set text [parameter_text "garbled tail" $rc_parameters $rc_pass $rc_tails]
    set results {}
    foreach {name line replacement} {range {push_level 1 1} {push_level 2 1 = 1.0e-06} sign {pull_level 0 1} {pull_level 0 1 = -1.0e-06}} {
        write_file $model_folder/tail_$name.par [regsub -line "^$line = .*\$" $text $replacement]
        lappend results [catch {model_case tail_$name $model_folder/tail_$name.par \
            {{0 0.3e-3 1.8 0.5 1} {10e-9 0.3e-3 1.8 0.5 1}} 1e-9} message] \
            [string match "*unreadable line*$replacement*" $message]
    }
    set results
} -result {1 1 1 1}

# added tails on their own: pg sees 10 pF and the 10 uA class-A stage, and one tail has a level of 20 uA
# (push) or 40 uA (pull) for any error beyond 1 mV, so its current follows the logistic
# dx/dt = (x + seed)(level - x) / ((level + 10 uA) rise) after the error changes sign, and falls with exp(-t / fall)
# when it changes back
set tail_parameters [dict merge $rc_parameters {class_a_push_fast 10e-6 class_a_pull_fast 10e-6 push_rise_fast 2e-9
    push_seed_fast 1e-9 push_fall_fast 10e-9 pull_rise_fast 4e-9 pull_seed_fast 1e-9 pull_fall_fast 5e-9}]
set tail_pass [dict replace $rc_pass caps {2.0 {{0 10e-12 0 0} {2.0 10e-12 0 0}}}]

# pg slope in V/s between record rows, at the middle of each interval
proc pg_slopes {rows} {
    set slopes {}
    foreach early [lrange $rows 0 end-1] late [lrange $rows 1 end] {
        lappend slopes [expr {0.5 * ([lindex $early 0] + [lindex $late 0])}] \
            [expr {([lindex $late 4] - [lindex $early 4]) / ([lindex $late 0] - [lindex $early 0])}]
    }
    return $slopes
}

proc slope_crossing {slopes from target rising} {
    set times {}
    set values {}
    foreach {time slope} $slopes {
        lappend times $time
        lappend values $slope
    }
    return [series_crossing $times $values $from $target $rising]
}

proc slope_at {slopes at} {
    foreach {time slope} $slopes {
        if {$time >= $at} {
            return $slope
        }
    }
    error "no slope at $at s"
}

# time of a logistic tail, from zero, to half its level
proc logistic_half {level fixed rise seed} {
    return [expr {($level + $fixed) * $rise / ($level + $seed) * log(($level / 2 + $seed) * $level / ($level / 2 * $seed))}]
}

test model-tail-push "the push tail raises pg at its level after its logistic half time, and falls back" -body {
    write_file $model_folder/tail_push.par [parameter_text "push tail" $tail_parameters $tail_pass \
        {step 0.001 slow {push {0 0 0} pull {0 0 0}} fast {push {0 20e-6 20e-6} pull {0 0 0}}}]
    set slopes [pg_slopes [model_case tail_push $model_folder/tail_push.par {
        {0 0.3e-3 1.8 1.0 1} {100e-9 0.3e-3 1.8 1.0 1} {100.001e-9 0.3e-3 1.8 0.5 1} {170e-9 0.3e-3 1.8 0.5 1}
        {170.001e-9 0.3e-3 1.8 1.0 1} {230e-9 0.3e-3 1.8 1.0 1}
    } 1e-9]]
    set half [expr {[slope_crossing $slopes 100e-9 2e6 1] - 100e-9}]
    set back [expr {[slope_crossing $slopes 170e-9 0 0] - 170e-9}]
    list [near $half [logistic_half 20e-6 10e-6 2e-9 1e-9] 0.6e-9] [near [slope_at $slopes 165e-9] 3e6 0.03e6] \
        [near $back [expr {10e-9 * log(2)}] 0.4e-9]
} -result {1 1 1}

test model-tail-pull "the pull tail lowers pg at its level after its logistic half time, and falls back" -body {
    write_file $model_folder/tail_pull.par [parameter_text "pull tail" $tail_parameters $tail_pass \
        {step 0.001 slow {push {0 0 0} pull {0 0 0}} fast {push {0 0 0} pull {0 40e-6 40e-6}}}]
    set slopes [pg_slopes [model_case tail_pull $model_folder/tail_pull.par {
        {0 0.3e-3 1.8 0.5 1} {100e-9 0.3e-3 1.8 0.5 1} {100.001e-9 0.3e-3 1.8 1.0 1} {200e-9 0.3e-3 1.8 1.0 1}
        {200.001e-9 0.3e-3 1.8 0.5 1} {240e-9 0.3e-3 1.8 0.5 1}
    } 1e-9]]
    set half [expr {[slope_crossing $slopes 100e-9 -3e6 0] - 100e-9}]
    set back [expr {[slope_crossing $slopes 200e-9 0 1] - 200e-9}]
    list [near $half [logistic_half 40e-6 10e-6 4e-9 1e-9] 1e-9] [near [slope_at $slopes 195e-9] -5e6 0.05e6] \
        [near $back [expr {5e-9 * log(4)}] 0.4e-9]
} -result {1 1 1}

# fit from block figures

test model-ea-figures "the amplifier deck's figures are read by name" -body {
    set values [bench_values [read_case model_ea.log] {amp_gm_s amp_gout_s amp_pole_hz amp_offset_v}]
    list [dict get $values amp_gm_s] [dict get $values amp_gout_s] [dict get $values amp_pole_hz]
} -result {0.0002 5E-07 15000000}

# readings of the tails deck from an amplifier of known parameters, written out independently of the fit:
# a class-A stage limit tanh(gm e / limit) behind one pole, and tails whose static level rises as
# peak (1 - exp(-(e - threshold) / span)) beyond their threshold, regenerating below that level as
# dx/dt = (x + seed)(level - x) / ((level + limit) rise) and falling as exp(-t / fall) above it
proc known_tails {gm pole push pull} {
    set step [model_step]
    foreach tail {push pull} {
        dict set known $tail [lmap key {limit peak threshold span rise seed fall} {dict get [set $tail] $key}]
    }
    set level {{peak threshold span error} {
        expr {$error > $threshold ? $peak * (1 - exp(-($error - $threshold) / $span)) : 0.0}
    }}
    set class_a {{gm limit error} {expr {$limit * tanh($gm * $error / $limit)}}}
    set readings [dict create step 0.001 push_steps {100e-9 400e-9} pull_steps {600e-9 900e-9}]
    foreach {tail sign} {push 1 pull -1} {
        lassign [dict get $known $tail] limit peak threshold span
        foreach state {on off} {
            dict set readings ${tail}_$state {}
        }
        for {set index 0} {$index <= 150} {incr index} {
            set error [expr {0.001 * $index}]
            set without [expr {$sign * [apply $class_a $gm $limit $error]}]
            dict lappend readings ${tail}_off $without
            dict lappend readings ${tail}_on [expr {$without + $sign * [apply $level $peak $threshold $span $error]}]
        }
    }

    set edges {0 0 100e-9 0 101e-9 0.05 400e-9 0.05 401e-9 0 600e-9 0 601e-9 -0.05 900e-9 -0.05 901e-9 0 1.1e-6 0}
    set pair 0.0
    set currents {push 0.0 pull 0.0}
    set on {}
    set off {}
    for {set count 1} {$count * $step <= 1.1e-6} {incr count} {
        set time [expr {$count * $step}]
        set error 0.0
        foreach {first_time first_error} [lrange $edges 0 end-2] {second_time second_error} [lrange $edges 2 end] {
            if {$time >= $first_time && $time <= $second_time} {
                set error [expr {$first_error + ($second_error - $first_error) * ($time - $first_time) / ($second_time - $first_time)}]
            }
        }
        set pair [expr {$pair + ($error - $pair) * 2 * acos(-1) * $pole * $step}]
        set total 0.0
        foreach {tail sign} {push 1 pull -1} {
            lassign [dict get $known $tail] limit peak threshold span rise seed fall
            set target [apply $level $peak $threshold $span [expr {$sign * $pair}]]
            set current [dict get $currents $tail]
            if {$current < $target} {
                set current [expr {min($current + ($current + $seed) * ($target - $current) / ($target + $limit) / $rise * $step, $target)}]
            } else {
                set current [expr {$target + ($current - $target) * exp(-$step / $fall)}]
            }
            dict set currents $tail $current
            set total [expr {$total + $sign * $current}]
        }
        set without [apply $class_a $gm [lindex [dict get $known [expr {$pair > 0 ? "push" : "pull"}]] 0] $pair]
        if {$count % 2 == 0} {
            lappend on [list $time $error [expr {$without + $total}]]
            lappend off [list $time $error $without]
        }
    }
    dict set readings step_on $on
    dict set readings step_off $off
    return $readings
}

set known_push {limit 6e-6 peak 24e-6 threshold 0.016 span 0.030 rise 2e-9 seed 30e-9 fall 1.5e-9}
set known_pull {limit 6.5e-6 peak 22e-6 threshold 0.018 span 0.028 rise 2.5e-9 seed 10e-9 fall 1e-9}
set known_readings [known_tails 150e-6 15e6 $known_push $known_pull]

proc known_figures {} {
    global known_readings
    set figures {}
    foreach {range gm} {slow 1e-4 fast 2e-4} {
        dict set figures $range [dict create amp_offset_v 0.0012 amp_pg_hold_v 1.0 ibn_ua 1.6 preload_ua 30 \
            supply_ua 18 ibias_pin_ua 1 amp_gm_s $gm amp_pole_hz 1.5e7 amp_cin_f 3e-13 amp_gout_s 5e-7 \
            amp_cout_f 1e-14 tails $known_readings]
    }
    dict set figures miller {cc_pf 5.5 cd_pf 1.5 rz_kohm 18}
    dict set figures passives {divider_top_ohm 200e3 divider_bottom_ohm 150e3 divider_cff_f 1e-12 divider_cout_f 6e-14
        divider_cfb_f 1e-13 load_cap_f 1e-10}
    dict set figures wires {pg 4e-14 vout_pass 6e-14 fb_amp 1.5e-14}
    return $figures
}

if {[catch {fit_parameters [known_figures]} known_parameters]} {
    set known_parameters {}
}

test model-fit-known "gain, class-A limits, ground current and passives from known block figures" -body {
    set parameters $known_parameters
    list [near [dict get $parameters amp_gain_fast] 400 1e-9] [near [dict get $parameters amp_gain_slow] 200 1e-9] \
        [near [dict get $parameters class_a_push_fast] [expr {6e-6 * tanh(150e-6 * 0.15 / 6e-6)}] 1e-15] \
        [near [dict get $parameters class_a_pull_fast] [expr {6.5e-6 * tanh(150e-6 * 0.15 / 6.5e-6)}] 1e-15] \
        [near [dict get $parameters ground_current_fast] 53e-6 1e-12] [near [dict get $parameters miller_rz] 18e3 1e-6] \
        [near [dict get $parameters miller_cc] 5.5e-12 1e-20] [near [dict get $parameters divider_top] 200e3 1e-6] \
        [near [dict get $parameters wire_vout] 6e-14 1e-22]
} -result {1 1 1 1 1 1 1 1 1}

test model-fit-bad-gain "an output conductance that is not positive fails the fit" -body {
    set figures [known_figures]
    dict set figures slow amp_gout_s -1e-7
    fit_parameters $figures
} -returnCodes error -match glob -result "*output conductance * slow range is not positive"

test model-printed-units "parameters print in engineering units under named suffixes" -body {
    set figures [parameter_figures [dict merge $known_parameters {push_seed_slow 30e-9 pull_rise_fast 2.5e-9}]]
    dict filter $figures key {amp_gm_fast_*} {push_seed_slow_*} {pull_rise_fast_*} {class_a_pull_slow_*} {miller_rz_*}
} -result [list class_a_pull_slow_ua [format %.6g [expr {6.5 * tanh(150e-6 * 0.15 / 6.5e-6)}]] push_seed_slow_na 30 \
    amp_gm_fast_us 200 pull_rise_fast_ns 2.5 miller_rz_kohm 18]

test model-fit-tails "rise, seed and fall of both tails are recovered from a known amplifier's steps" -body {
    set results {}
    foreach {tail known} [list push $known_push pull $known_pull] {
        foreach parameter {rise seed fall} {
            lappend results [near [dict get $known_parameters ${tail}_${parameter}_fast] [dict get $known $parameter] \
                [expr {0.03 * [dict get $known $parameter]}]]
        }
    }
    set results
} -result {1 1 1 1 1 1}

test model-tail-levels "each tail's level is its current with the tails less without, in its own direction" -body {
    set push [tail_levels {1e-6 3e-6 9e-6} {1e-6 2e-6 3e-6} 1 push]
    set pull [tail_levels {-1e-6 -5e-6 -9e-6} {-1e-6 -2e-6 -4e-6} -1 pull]
    list [lmap level $push {format %.3g $level}] [lmap level $pull {format %.3g $level}]
} -result {{0 1e-06 6e-06} {0 3e-06 5e-06}}

test model-tail-levels-sign "a tail read in the wrong direction, or a tail that was never held off, fails" -body {
    list [catch {tail_levels {-1e-6 -5e-6 -9e-6} {-1e-6 -2e-6 -4e-6} 1 push} message] $message \
        [catch {tail_levels {1e-6 2e-6 3e-6} {1e-6 2e-6 3e-6} 1 push} message] $message
} -result {1 {the push tail adds no current at pg at the end of its sweep} 1 {the push tail adds no current at pg at the end of its sweep}}

test model-tail-levels-against "a tail that takes current against its direction before its peak fails" -body {
    tail_levels {1e-6 1e-6 9e-6} {1e-6 2e-6 3e-6} 1 push
} -returnCodes error -result "the push tail's current at pg is -1e-06 A, against its own direction"

test model-grid-value "grid values are linear between points and held beyond either end" -body {
    lmap at {-0.5 0 0.25 1.5 2 7} {grid_value {0 4 6} 1.0 $at}
} -result {0.0 0.0 1.0 5.0 6.0 6.0}

# the fixed step runs 1% behind the logistic over its ten e-foldings
test model-tail-logistic "a tail rising on a constant level reaches half of it at the logistic's time" -body {
    set time [tail_crossing [lrepeat 20000 20e-6] 0.0 10e-6 2e-9 1e-9 1e-6 [model_step] 10e-6 1 1e-6]
    set expected [logistic_half 20e-6 10e-6 2e-9 1e-9]
    near $time $expected [expr {0.015 * $expected}]
} -result 1

test model-tail-decay "a tail above a level of zero falls to a quarter after fall times ln 4" -body {
    set step [model_step]
    near [tail_crossing [lrepeat 2000 0.0] 20e-6 10e-6 2e-9 1e-9 5e-9 $step 5e-6 0 1e-6] [expr {5e-9 * log(4)}] $step
} -result 1

test model-tail-limit "a tail that does not reach its target within the limit gives -1" -body {
    tail_crossing [lrepeat 2000 20e-6] 0.0 10e-6 2e-9 1e-9 1e-6 [model_step] 10e-6 1 10e-9
} -result -1

test model-series-crossing "the first crossing after a start, between points, rising and falling" -body {
    set times {0 1 2 3 4 5}
    set values {0 4 8 4 0 4}
    list [series_crossing $times $values 0 6 1] [series_crossing $times $values 2 2 0] \
        [series_crossing $times $values 4 9 1]
} -result {1.5 3.5 -1}

test model-tail-swapped-edge "the push tail read on the pull tail's step fails" -body {
    set readings $known_readings
    dict set readings push_steps [dict get $readings pull_steps]
    tail_dynamics $readings push [tail_levels [dict get $readings push_on] [dict get $readings push_off] 1 push] \
        6e-6 15e6 [model_step]
} -returnCodes error -result "the push tail carries no current before its release"

test model-tail-sweep "a dc sweep of the error from zero is read one way or the other" -body {
    list [tail_sweep [read_case model_tails_sweep.txt] 0.001 3 -1] \
        [catch {tail_sweep [read_case model_tails_sweep.txt] 0.001 3 1} message] $message \
        [catch {tail_sweep [read_case model_tails_sweep.txt] 0.001 4 -1} message] $message
} -result {{-1.0e-06 -4.0e-06 -1.1e-05} 1 {tail sweep row 1 is at -1.0e-03 V, expected 0.001 V} 1 {tail sweep has 3 rows, expected 4}}

test model-tail-sweep-garbled "an unreadable tail sweep line fails" -body {
    tail_sweep [string map {-4.0e-06 -4.0x-06} [read_case model_tails_sweep.txt]] 0.001 3 -1
} -returnCodes error -result "unreadable tail sweep line: -1.0e-03 -4.0x-06"

test model-tail-record "a step record is read as time, error and current, and must not go back in time" -body {
    set text [read_case model_tails_step.txt]
    set rows [tail_record $text]
    list [llength $rows] [lindex $rows 1] [catch {tail_record [string map {"2.00e-10 0.0" "0.50e-10 0.0"} $text]} message] \
        $message [catch {tail_record [join [lrange [split $text \n] 0 50] \n]} message] $message
} -result {120 {1.00e-10 0.0 2.0e-12} 1 {tail step goes back in time at 0.50e-10 s} 1 {tail step has 51 rows}}

test model-tail-readings-missing "a tails deck that wrote no step record fails" -body {
    set folder [file join $root build tests tails_missing]
    file delete -force $folder
    file mkdir $folder
    set pull [read_case model_tails_sweep.txt]
    foreach state {on off} {
        write_file $folder/tails_push_$state.txt [string map {-1.0e-03 1.0e-03 -2.0e-03 2.0e-03} $pull]
        write_file $folder/tails_pull_$state.txt $pull
    }
    tail_readings $folder "tails_grid = 0.001 3\ntails_steps = 100e-9 600e-9 1.1e-6 1.6e-6\n" fast
} -returnCodes error -match glob -result "*tails_step_on.txt*"

test model-step "the fit's step is the model's own" -body {
    near [model_step] 50e-12 1e-18
} -result 1

test model-pass-table "the pass sweep, V_SG inner, is read as rows of V_SG" -body {
    pass_table [read_case model_pass_table.txt] 0.5 3 2
} -result {{0.0000000000e+00 1.0000000000e-03} {1.0000000000e-02 1.1000000000e-02} {2.0000000000e-02 2.1000000000e-02}}

test model-pass-table-short "a pass sweep with a row missing fails" -body {
    pass_table [read_case model_pass_table.txt] 0.5 3 3
} -returnCodes error -result "pass table has 6 rows, expected 9"

test model-pass-table-grid "a pass sweep off its grid fails" -body {
    pass_table [read_case model_pass_table.txt] 0.25 3 2
} -returnCodes error -result "pass table row 1 is at 5.0000000000e-01 V, expected 0.25 V"

test model-pass-table-garbled "an unreadable pass sweep line fails" -body {
    pass_table [string map {1.1000000000e-02 1.1x} [read_case model_pass_table.txt]] 0.5 3 2
} -returnCodes error -match glob -result "unreadable pass table line:*"

test model-pass-grid "the printed grid is read, and its absence fails" -body {
    list [printed_grid [read_case model_pass.log] pass_grid] [catch {printed_grid "pass_cap 0 1 2 3" pass_grid} message] \
        $message
} -result {{0.5 3 0.25 2} 1 {no pass_grid grid printed}}

test model-pass-caps "pass capacitances on a grid from zero" -body {
    lassign [pass_capacitances [read_case model_pass.log]] step rows
    list [near $step 0.05 1e-12] [llength $rows] [lindex $rows 2]
} -result {1 3 {0.10 7.7E-13 7.9E-14 4.12E-13}}

test model-pass-caps-uneven "pass capacitances off a uniform grid fail" -body {
    pass_capacitances [string map {"pass_cap 0.10" "pass_cap 0.15"} [read_case model_pass.log]]
} -returnCodes error -result "pass capacitances are not on a uniform grid from zero at 0.15 V"

test model-wire-loads "the loop's wire loads by net, in farads" -body {
    set loads [wire_loads "c_wire_pg pg gnd 40f\nc_wire_ibn ibn gnd 15f\nc_wire_fb fb_amp gnd 0.015p\nc_wire_vout vout_pass gnd 60f\n"]
    list [dict keys $loads] [near [dict get $loads pg] 40e-15 1e-24] [near [dict get $loads fb_amp] 15e-15 1e-24] \
        [near [dict get $loads vout_pass] 60e-15 1e-24]
} -result {{pg ibn fb_amp vout_pass} 1 1 1}

test model-wire-missing "a loop without a wire load on pg fails" -body {
    wire_loads "c_wire_fb fb_amp gnd 15f\nc_wire_vout vout_pass gnd 60f\n"
} -returnCodes error -result "no wire load on pg"

# measurement on known records

# uniform 10 ns rows {time mean min max pg}, vout at level with a one-row dip or spike at given times
proc known_record {from to level events} {
    set rows {}
    for {set step 1} {$from + $step * 10e-9 <= $to + 1e-12} {incr step} {
        set time [expr {$from + $step * 10e-9}]
        set value $level
        foreach {start end shift} $events {
            if {$time > $start + 1e-12 && $time <= $end + 1e-12} {
                set value [expr {$value + $shift}]
            }
        }
        lappend rows [list $time $value $value $value 1.0]
    }
    return $rows
}

foreach {first second} {0.150 0.100 0.100 0.150} {
    test model-undershoot-$first "the larger of two unequal dips below the settled level, $first V first" -body {
        set rows [known_record 18e-6 36e-6 1.40 [list 25e-6 36e-6 -0.01 20.05e-6 20.06e-6 -$first \
            30.5e-6 30.51e-6 -$second 25e-6 25.01e-6 0.2]]
        near [lindex [excursions_mv $rows {20e-6 30e-6}] 0] [expr {1000 * max($first, $second)}] 1e-6
    } -result 1
}

foreach {first second} {0.12 0.05 0.05 0.12} {
    test model-overshoot-$first "the larger of two unequal rises above the settled level, $first V first" -body {
        set rows [known_record 18e-6 36e-6 1.40 [list 20.05e-6 20.06e-6 $first 30.5e-6 30.51e-6 $second \
            25e-6 25.01e-6 -0.2]]
        near [lindex [excursions_mv $rows {20e-6 30e-6}] 1] [expr {1000 * max($first, $second)}] 1e-6
    } -result 1
}

test model-undershoot-short "a record that ends before the window fails" -body {
    excursions_mv [known_record 25e-6 26e-6 1.40 {}] {20e-6}
} -returnCodes error -match glob -result "no record between *"

test model-readout "each pulse's larger dip, the worst dip and the worst settled error" -body {
    set rows [known_record 19e-6 32e-6 1.402 {20.1e-6 21.1e-6 -0.003 24.1e-6 25.1e-6 -0.003 28.1e-6 29.1e-6 -0.003
        20.2e-6 20.21e-6 -0.010 24.2e-6 24.21e-6 -0.030 28.2e-6 28.21e-6 -0.020 29.3e-6 29.31e-6 -0.030}]
    lassign [readout_figures $rows 3 20e-6 1e-6 4e-6 0.1e-6 1.400] dips worst settled
    list [lmap dip $dips {format %.3f $dip}] [format %.3f $worst] [format %.3f $settled]
} -result {{13.000 33.000 27.000} 33.000 2.000}

test model-record-header "a model record without its header fails" -body {
    read_record "0,1.4,1.4,1.4,1.0\n1e-9,1.4,1.4,1.4,1.0\n"
} -returnCodes error -result "model record has no header"

test model-record-garbled "an unreadable model record line fails" -body {
    read_record "time,vout_mean,vout_min,vout_max,pg\n0,1.4,1.4,1.4,1.0\n1e-9,1.4,nan,1.4,1.0\n"
} -returnCodes error -result "unreadable model record line: 1e-9,1.4,nan,1.4,1.0"

test model-error "the model's error is taken against the transistors either side" -body {
    list [error_pct 90 100] [error_pct 110 100] [catch {error_pct 90 0}]
} -result {10.0 10.0 1}
