* circuit, bench sources and run of the cases outside the specification, shared by their decks
.include $ROOT/build/netlist/ldo_bias.spice
.include $ROOT/build/netlist/ldo_ea.spice
.include $ROOT/build/netlist/ldo_pass.spice
.include $ROOT/build/netlist/ldo_miller.spice
.include $ROOT/build/netlist/ldo_divider.spice
.include $ROOT/spice/ldo_loop.spice
.include $ROOT/spice/ldo.spice

* each source holds its early level until release, then moves to its normal level in 1 us
.param ramp_start=1u release=40u ibias_early=1u vref_early=0.7 range_driven=1
.csparam release_time={release}

v_in vin_source 0 pwl(0 0 {ramp_start} 0 {ramp_start + 10u} {vdd})
r_in vin_source vin 0.1

v_ref_source vref_source 0 pwl(0 {vref_early} {release} {vref_early} {release + 1u} 0.7)
r_ref_source vref_source vref 10k
c_ref_pin vref 0 1p

i_bias_source 0 ibias_source pwl(0 {ibias_early} {release} {ibias_early} {release + 1u} 1u)
r_bias_source ibias_source 0 10meg
c_bias_source ibias_source 0 1p
v_bias_pin ibias_source ibias 0

* range driver, high impedance until release where range_driven is 0
v_range range_source 0 pwl(0 0 {ramp_start} 0 {ramp_start + 10u} {rng*vdd})
v_range_enable range_enable 0 pwl(0 {range_driven} {release} {range_driven} {release + 10n} 1)
s_range range_source range range_enable 0 range_driver
.model range_driver sw(vt=0.5 ron=1k roff=1t)
c_range_pin range 0 1p

* light load, 0.05 mA at 1.400 V, resistive so that vout stays near 0 V without an input
r_load vout 0 28k
x_load_cap vout 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=80
x_ldo vin vout 0 vref ibias range ldo

.control
tran 10n 100u
meas tran vout_during find v(vout) at=$&release_time
meas tran vout_after find v(vout) at=100u
meas tran vout_after_min min v(vout) from=95u to=100u
meas tran vout_after_max max v(vout) from=95u to=100u
let vout_peak = vecmax(v(vout))
let vout_peak_us = 1e6 * vecmax(time * (v(vout) ge vout_peak))
echo "vout_during = $&vout_during"
echo "vout_peak = $&vout_peak"
echo "vout_peak_us = $&vout_peak_us"
echo "vout_after = $&vout_after"
echo "vout_after_min = $&vout_after_min"
echo "vout_after_max = $&vout_after_max"
.endc
