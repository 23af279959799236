* slofast-ldo amplifier supply current at rest, fast range at the fast step's resting load
.include $ROOT/benches/fixture.spice
.param vdd=1.8 rng=1

v_in vin_source 0 pwl(0 0 1u 0 11u {vdd})
r_in vin_source vin 0.1
v_range range_source 0 pwl(0 0 1u 0 11u {rng*vdd})
r_range range_source range 1k
i_load vout 0 pwl(0 50u 15u 50u 16u 0.5m)
x_ldo vin vout 0 vref ibias range ldo

.control
tran 10n 40u
meas tran supply avg i(v.x_ldo.xloop.xamp.v_supply_sense) from=38u to=40u
let supply_ua = 1e6*supply
echo "supply_ua = $&supply_ua"
.endc
.end
