* slofast-ldo supply rejection at full load
.include $ROOT/benches/fixture.spice
.param vdd=1.8 rng=1
.param full_load={2m + 8m*rng}

v_in vin_source 0 dc {vdd} ac 1
r_in vin_source vin 0.1
v_range range_source 0 {rng*vdd}
r_range range_source range 1k
i_load vout 0 {full_load}
x_ldo vin vout 0 vref ibias range ldo

* a second regulator with its amplifier's input held for ac, driven by a current at vout, for pg's
* share of a vout swing; 300 kHz lies above pg's own pole and below the Rz corner
v_in_held vin_held 0 {vdd}
v_range_held range_held 0 {rng*vdd}
v_ref_held vref_held 0 0.7
i_bias_held 0 ibias_held 1u
i_load_held vout_held 0 dc {full_load} ac 1m
x_held vin_held vout_held 0 vref_held ibias_held range_held fb_divider_held fb_amp_held ldo_loop
l_held fb_divider_held fb_amp_held 1e9
c_held fb_amp_held 0 1

.control
ac dec 20 1k 10meg
let rejection = -20*log10(mag(v(vout)))
meas ac psrr_10k find rejection at=10k
meas ac psrr_100k find rejection at=100k
meas ac psrr_1m find rejection at=1meg
let share = mag(v(x_held.pg)/v(vout_held))
meas ac miller_alpha find share at=300k
.endc
.end
