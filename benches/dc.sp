* slofast-ldo output voltage over load
.include $ROOT/benches/fixture.spice
.param vdd=1.8 rng=1
.csparam full_load={2m + 8m*rng}
.csparam load_step={(2m + 8m*rng - 50u)/50}

v_in vin_source 0 {vdd}
r_in vin_source vin 0.1
v_range range_source 0 {rng*vdd}
r_range range_source range 1k
i_load vout 0 50u
x_ldo vin vout 0 vref ibias range ldo

.control
* 51 points from 0.05 mA to full load; vout_nom is interpolated at 1 mA
dc i_load 50u $&full_load $&load_step
meas dc vout_nom find v(vout) at=1m
let vout_min = vecmin(v(vout))
let vout_max = vecmax(v(vout))
echo "vout_min = $&vout_min"
echo "vout_max = $&vout_max"
.endc
.end
