* bench sources shared by the whole-circuit benches

* reference and bias, 20 us after the input ramp where bias_late is set
.param bias_late=0 ref_ac=0
v_ref_source vref_source 0 dc 0.7 ac {ref_ac} pwl(0 {0.7*(1 - bias_late)} 21u {0.7*(1 - bias_late)} 22u 0.7)
r_ref_source vref_source vref 10k
c_ref_pin vref 0 1p

* bias current
i_bias_source 0 ibias_source dc 1u pwl(0 {1u*(1 - bias_late)} 21u {1u*(1 - bias_late)} 22u 1u)
r_bias_source ibias_source 0 10meg
c_bias_source ibias_source 0 1p
v_bias_pin ibias_source ibias 0

* output load capacitor, 100 pF of mim
x_load_cap vout 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=80
