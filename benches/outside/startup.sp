* slofast-ldo normal start-up, input ramp 0 to vdd in 10 us with reference and bias present
.param vdd=1.8 rng=1
.include $ROOT/benches/outside/body.spice
.param release=11u
.end
