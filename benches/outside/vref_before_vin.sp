* slofast-ldo with the reference at 0.700 V from 0 and the input ramp from 20 us
.param vdd=1.8 rng=1
.include $ROOT/benches/outside/body.spice
.param ramp_start=20u release=20u
.end
