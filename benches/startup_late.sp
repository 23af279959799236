* slofast-ldo start-up with the reference and bias arriving 20 us after the input ramp
.include $ROOT/benches/fixture.spice
.param vdd=1.8 rng=1 bias_late=1
.include $ROOT/benches/startup_body.spice
.end
