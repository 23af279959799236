* measures of the fast-range load steps, after the deck's tran line and its edge times in text
* (rise_edge and fall_edge, where each 100 ns ramp starts, and run_end), each edge judged over 5 us

* windows, with the edges kept as text, since a window that starts at a reprinted number can miss
* the sample on the load's breakpoint by one rounding
let rise_start = $rise_edge
let fall_start = $fall_edge
let end_time = $run_end
let rise_ramp_end = $rise_edge + 100n
let fall_ramp_end = $fall_edge + 100n
let before_rise = $rise_edge - 1u
let after_rise = $rise_edge + 5u
let before_fall = $fall_edge - 1u
let after_fall = $fall_edge + 5u
let before_end = $run_end - 1u
let settled_rise = $fall_edge - 2u
let settled_fall = $run_end - 2u

meas tran level_rise avg v(vout) from=$&before_rise to=$rise_edge
meas tran low_rise min v(vout) from=$rise_edge to=$&after_rise
meas tran high_rise max v(vout) from=$rise_edge to=$&after_rise
meas tran final_rise avg v(vout) from=$&before_fall to=$fall_edge
meas tran level_fall avg v(vout) from=$&before_fall to=$fall_edge
meas tran low_fall min v(vout) from=$fall_edge to=$&after_fall
meas tran high_fall max v(vout) from=$fall_edge to=$&after_fall
meas tran final_fall avg v(vout) from=$&before_end to=$run_end
let undershoot = 1000*max(max(level_rise - low_rise, level_fall - low_fall), 0)
let overshoot = 1000*max(max(high_rise - level_rise, high_fall - level_fall), 0)

* last time outside 1% of the level that each edge settles to
let out_rise = (abs(v(vout) - final_rise) gt 0.014) * (time ge $rise_edge) * (time le $fall_edge)
let out_fall = (abs(v(vout) - final_fall) gt 0.014) * (time ge $fall_edge)
let recovery_rise = max(vecmax(out_rise * time) - $rise_edge, 0)
let recovery_fall = max(vecmax(out_fall * time) - $fall_edge, 0)
let recovery = 1e6*max(recovery_rise, recovery_fall)

* settled ripple, the last 2 us before the release and before the end; meas keeps 7 digits,
* so it reads the deviation from 1.4 V rather than vout
let deviation = v(vout) - 1.4
meas tran top_rise max deviation from=$&settled_rise to=$fall_edge
meas tran bottom_rise min deviation from=$&settled_rise to=$fall_edge
meas tran top_fall max deviation from=$&settled_fall to=$run_end
meas tran bottom_fall min deviation from=$&settled_fall to=$run_end
let ripple_mv = 1000*max(top_rise - bottom_rise, top_fall - bottom_fall)
echo "undershoot = $&undershoot"
echo "overshoot = $&overshoot"
echo "recovery = $&recovery"
echo "ripple_mv = $&ripple_mv"

* the tails through both edges, each edge as ramp start, ramp end and window end in s; the column
* names are set only here, after the tran line, since the model script writes vout there as bare numbers
set wr_singlescale
set wr_vecnames
let fb = v(fb_amp)
let pull_tail = i(v.x_ldo.xamp.v_pull_tail_sense)
let push_tail = i(v.x_ldo.xamp.v_push_tail_sense)
wrdata tails.txt fb pull_tail push_tail
echo "edge rise $&rise_start $&rise_ramp_end $&fall_start"
echo "edge fall $&fall_start $&fall_ramp_end $&end_time"

* fb where each added tail carries 1 uA, swept out from balance with the main loop open
alter r_fb_join = 1e15
alter r_fb_force = 1m
dc v_fb_force 0.7 0.65 -1m
let fb = v(fb_amp)
let pull_tail = i(v.x_ldo.xamp.v_pull_tail_sense)
wrdata threshold_pull.txt fb pull_tail
dc v_fb_force 0.7 0.75 1m
let fb = v(fb_amp)
let push_tail = i(v.x_ldo.xamp.v_push_tail_sense)
wrdata threshold_push.txt fb push_tail
