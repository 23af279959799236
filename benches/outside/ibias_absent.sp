* slofast-ldo with no bias current until 40 us, then 1.00 uA
.param vdd=1.8 rng=1
.include $ROOT/benches/outside/body.spice
.param ibias_early=0
.end
