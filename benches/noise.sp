* slofast-ldo output noise, fast range at 10 mA
.include $ROOT/benches/fixture.spice
.param vdd=1.8 rng=1 ref_ac=1

v_in vin_source 0 {vdd}
r_in vin_source vin 0.1
v_range range_source 0 {vdd}
r_range range_source range 1k
i_load vout 0 10m
x_ldo vin vout 0 vref ibias range ldo

.control
noise v(vout) v_ref_source dec 40 100 1meg
setplot noise2
let noise_uv = 1e6*onoise_total
echo "noise_uv = $&noise_uv"
.endc
.end
