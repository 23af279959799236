* slofast-ldo slow range load step, 0.05 to 2 mA and back in 1 us
.include $ROOT/benches/fixture.spice
.param vdd=1.8 rng=0

v_in vin_source 0 {vdd}
r_in vin_source vin 0.1
v_range range_source 0 0
r_range range_source range 1k
i_load vout 0 pwl(0 50u 20u 50u 21u 2m 30u 2m 31u 50u 37u 50u)
x_ldo vin vout 0 vref ibias range ldo

.control
tran 5n 37u
meas tran level_rise avg v(vout) from=19u to=20u
meas tran low_rise min v(vout) from=20u to=26u
meas tran high_rise max v(vout) from=20u to=26u
meas tran level_fall avg v(vout) from=29u to=30u
meas tran low_fall min v(vout) from=30u to=36u
meas tran high_fall max v(vout) from=30u to=36u
let undershoot = 1000*max(max(level_rise - low_rise, level_fall - low_fall), 0)
let overshoot = 1000*max(max(high_rise - level_rise, high_fall - level_fall), 0)

* settled ripple, the last 2 us before the release and before the end; meas keeps 7 digits,
* so it reads the deviation from 1.4 V rather than vout
let deviation = v(vout) - 1.4
meas tran top_rise max deviation from=28u to=30u
meas tran bottom_rise min deviation from=28u to=30u
meas tran top_fall max deviation from=35u to=37u
meas tran bottom_fall min deviation from=35u to=37u
let ripple_mv = 1000*max(top_rise - bottom_rise, top_fall - bottom_fall)
echo "undershoot = $&undershoot"
echo "overshoot = $&overshoot"
echo "ripple_mv = $&ripple_mv"

* the tails through both edges, each edge as ramp start, ramp end and window end in s
set wr_singlescale
set wr_vecnames
let pull_tail = i(v.x_ldo.xloop.xamp.v_pull_tail_sense)
let push_tail = i(v.x_ldo.xloop.xamp.v_push_tail_sense)
wrdata tails.txt pull_tail push_tail
echo "edge rise 20e-6 21e-6 30e-6"
echo "edge fall 30e-6 31e-6 37e-6"
.endc
.end
