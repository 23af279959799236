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

.control
ac dec 20 10 10meg
let rejection = -20*log10(mag(v(vout)))
meas ac psrr_100k find rejection at=100k
.endc
.end
