* slofast-ldo column burst from idle, fast range 0.05 to 10 mA and back in 100 ns
.include $ROOT/benches/fixture.spice
.param vdd=1.8 rng=1

.include $ROOT/benches/fast_step.spice
i_load vout 0 pwl(0 50u 5u 50u 5.1u 10m 10u 10m 10.1u 50u 15u 50u)

.control
tran 2n 15u
set rise_edge = "5u"
set fall_edge = "10u"
set run_end = "15u"
.include $ROOT/benches/fast_step_control.spice
.endc
.end
