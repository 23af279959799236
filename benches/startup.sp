* slofast-ldo start-up, input ramp 0 to vdd in 10 us, light and full resistive load
.include $ROOT/benches/fixture.spice
.param vdd=1.8 rng=1
.include $ROOT/benches/startup_body.spice
.end
