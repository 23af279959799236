* stand-ins for the regulator's added tails and its fb break, for the control blocks of the step and use
* case benches: each tail sees fb through an RC (5 ns pull, 8 ns push) and carries 1 uA where that
* passes 0.68 V falling (pull) or 0.72 V rising (push), up to 20 uA; fb falls 1 mV/ns on the rising load
* edge at 20 us, dips again after it, and rises 1 mV/ns on the falling edge at 30 us
.subckt stand_in_amp fb_amp
v_tail tail 0 0.3
b_pull_drive pull_drive 0 v=v(fb_amp)
r_pull_lag pull_drive pull_seen 1k
c_pull_lag pull_seen 0 5p
b_pull pull_tail_sense 0 i=min(1u*exp((0.68 - v(pull_seen))/0.005), 20u)
v_pull_tail_sense tail pull_tail_sense 0
b_push_drive push_drive 0 v=v(fb_amp)
r_push_lag push_drive push_seen 1k
c_push_lag push_seen 0 8p
b_push push_tail_sense 0 i=min(1u*exp((v(push_seen) - 0.72)/0.005), 20u)
v_push_tail_sense tail push_tail_sense 0
.ends

.subckt stand_in_loop fb_amp
xamp fb_amp stand_in_amp
.ends

* the fast step reads x_ldo.xamp, the slow step and the use case x_ldo.xloop.xamp
.subckt stand_in_ldo fb_amp
xamp fb_amp stand_in_amp
xloop fb_amp stand_in_loop
.ends

x_ldo fb_amp stand_in_ldo
v_fb_wave fb_divider 0 pwl(0 0.7 20u 0.7 20.1u 0.6 20.3u 0.69 20.4u 0.69 20.45u 0.6 21u 0.7 30u 0.7 30.1u 0.8 31u 0.7)
r_fb_join fb_divider fb_amp 1m
r_fb_force fb_force fb_amp 1e15
v_fb_force fb_force 0 0.7
