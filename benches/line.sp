* slofast-ldo line step at full load, input 1.95 to 1.70 V in 1 us
.include $ROOT/benches/fixture.spice
.param vdd=1.8 rng=1
.param full_load={2m + 8m*rng}

v_in vin_source 0 pwl(0 1.95 20u 1.95 21u 1.70 40u 1.70)
r_in vin_source vin 0.1
v_range range_source 0 pwl(0 {rng*1.95} 20u {rng*1.95} 21u {rng*1.70} 40u {rng*1.70})
r_range range_source range 1k
i_load vout 0 {full_load}
x_ldo vin vout 0 vref ibias range ldo

.control
tran 5n 40u
meas tran level_high avg v(vout) from=18u to=20u
meas tran level_low avg v(vout) from=38u to=40u
meas tran peak_high max v(vout) from=20u to=40u
meas tran peak_low min v(vout) from=20u to=40u
let line_dv = 1000*abs(level_high - level_low)
let line_peak = 1000*max(abs(peak_high - level_high), abs(peak_low - level_high))
echo "line_dv = $&line_dv"
echo "line_peak = $&line_peak"
.endc
.end
