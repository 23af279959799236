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
echo "undershoot = $&undershoot"
echo "overshoot = $&overshoot"
.endc
.end
