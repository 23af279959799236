* a known output for the benches' control blocks: a square ripple of amplitude early before
* change and late after it, raised by boost in the resistive case; the test sets all four
.param resistive=0
v_in vin 0 1.8
r_in vin 0 1k
v_bias_pin ibias 0 0
r_bias ibias 0 1k
v_wave wave 0 pulse(-1 1 0 1n 1n 124n 250n)
v_amplitude amplitude 0 pwl(0 {early} {change} {early} {change + 10n} {late})
b_vout vout 0 v={1.4 + (v(amplitude) + resistive*boost)*v(wave)}
r_vout vout 0 1k
