* slofast-ldo fast range load step, 0.5 to 10 mA and back in 100 ns
.include $ROOT/benches/fixture.spice
.param vdd=1.8 rng=1

v_in vin_source 0 {vdd}
r_in vin_source vin 0.1
v_range range_source 0 {vdd}
r_range range_source range 1k
i_load vout 0 pwl(0 0.5m 20u 0.5m 20.1u 10m 30u 10m 30.1u 0.5m 36u 0.5m)
x_ldo vin vout 0 vref ibias range fb_divider fb_amp ldo_loop

* main loop joined at fb; the tails' static thresholds open it there and force fb_amp
r_fb_join fb_divider fb_amp 1m
r_fb_force fb_force fb_amp 1e15
v_fb_force fb_force 0 0.7

.control
tran 2n 36u
meas tran level_rise avg v(vout) from=19u to=20u
meas tran low_rise min v(vout) from=20u to=25u
meas tran high_rise max v(vout) from=20u to=25u
meas tran final_rise avg v(vout) from=29u to=30u
meas tran level_fall avg v(vout) from=29u to=30u
meas tran low_fall min v(vout) from=30u to=35u
meas tran high_fall max v(vout) from=30u to=35u
meas tran final_fall avg v(vout) from=35u to=36u
let undershoot = 1000*max(max(level_rise - low_rise, level_fall - low_fall), 0)
let overshoot = 1000*max(max(high_rise - level_rise, high_fall - level_fall), 0)

* last time outside 1% of the level that each edge settles to
let out_rise = (abs(v(vout) - final_rise) gt 0.014) * (time ge 20u) * (time le 30u)
let out_fall = (abs(v(vout) - final_fall) gt 0.014) * (time ge 30u)
let recovery_rise = max(vecmax(out_rise * time) - 20u, 0)
let recovery_fall = max(vecmax(out_fall * time) - 30u, 0)
let recovery = 1e6*max(recovery_rise, recovery_fall)

* settled ripple, the last 2 us before the release and before the end; meas keeps 7 digits,
* so it reads the deviation from 1.4 V rather than vout
let deviation = v(vout) - 1.4
meas tran top_rise max deviation from=28u to=30u
meas tran bottom_rise min deviation from=28u to=30u
meas tran top_fall max deviation from=34u to=36u
meas tran bottom_fall min deviation from=34u to=36u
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
echo "edge rise 20e-6 20.1e-6 30e-6"
echo "edge fall 30e-6 30.1e-6 36e-6"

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
.endc
.end
