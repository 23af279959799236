* slofast-ldo with the range pin left open until 40 us, then driven to vin
.param vdd=1.8 rng=1
.include $ROOT/benches/outside/body.spice
.param range_driven=0
.end
