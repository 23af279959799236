* slofast-ldo ground current at 0.05 mA, bias included
.include $ROOT/benches/fixture.spice
.param vdd=1.8 rng=1

v_in vin_source 0 {vdd}
r_in vin_source vin 0.1
v_range range_source 0 {rng*vdd}
r_range range_source range 1k
i_load vout 0 50u
x_ldo vin vout 0 vref ibias range ldo

.control
tran 10n 40u
meas tran supply avg i(v_in) from=35u to=40u
meas tran bias avg i(v_bias_pin) from=35u to=40u
let iq_ua = 1e6*(-supply + bias - 50u)
echo "iq_ua = $&iq_ua"
.endc
.end
