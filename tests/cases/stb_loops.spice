* known main loops for the stability bench, one for each load step: three equal poles at 1 MHz
* with a gain of 4 and of 2, and two poles at 1 MHz with a zero at 10 and at 5 MHz; order and
* count are set by the test
.param load_step=0 probe_v=1 probe_i=0 two_pi=6.283185307179586
.param variant={order == 0 ? load_step : 3 - load_step}
.param stage_gain={variant == 1 ? 2m : 4m}
.param zero_ohms={variant == 2 ? 1k/9 : variant == 3 ? 250 : 1m}
.param second_cap={1/(two_pi*1meg*(1k + zero_ohms))}
.param third_cap={variant < 2 ? 1/(two_pi*1meg*1k) : 1e-18}
.csparam load_count={count}

* three inverting stages from fb_amp back to fb_divider
g_first first 0 fb_amp 0 {stage_gain}
r_first first 0 1k
c_first first 0 {1/(two_pi*1meg*1k)}
g_second second 0 first 0 1m
r_second second 0 1k
r_zero second zero_node {zero_ohms}
c_second zero_node 0 {second_cap}
g_third fb_divider 0 second 0 1m
r_third fb_divider 0 1k
c_third fb_divider 0 {third_cap}

v_probe fb_amp fb_divider dc 0 ac {probe_v}
i_probe 0 fb_amp dc 0 ac {probe_i}
