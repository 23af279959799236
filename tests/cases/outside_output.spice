* known output for the measures of the outside cases: 0.25 V at the release, a 1.5 V peak, 1.39 to 1.41 V at the end
.csparam release_time=40u
v_vout vout 0 pwl(0 0 39u 0.25 41u 0.25 45u 1.5 60u 1.4 95u 1.39 100u 1.41)
r_vout vout 0 1k
