* slofast-ldo with the reference at 0 V until 40 us, then 0.700 V
.param vdd=1.8 rng=1
.include $ROOT/benches/outside/body.spice
.param vref_early=0
.end
