* slofast-ldo fast range load step, 0.5 to 10 mA and back in 100 ns
.include $ROOT/benches/fixture.spice
.param vdd=1.8 rng=1

.include $ROOT/benches/fast_step.spice
i_load vout 0 pwl(0 0.5m 20u 0.5m 20.1u 10m 30u 10m 30.1u 0.5m 36u 0.5m)

.control
tran 2n 36u
set rise_edge = "20u"
set fall_edge = "30u"
set run_end = "36u"
.include $ROOT/benches/fast_step_control.spice
.endc
.end
