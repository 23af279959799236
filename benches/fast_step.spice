* the regulator in the fast range for the load-step decks, which add the load

v_in vin_source 0 {vdd}
r_in vin_source vin 0.1
v_range range_source 0 {vdd}
r_range range_source range 1k
x_ldo vin vout 0 vref ibias range fb_divider fb_amp ldo_loop

* main loop joined at fb; the tails' static thresholds open it there and force fb_amp
r_fb_join fb_divider fb_amp 1m
r_fb_force fb_force fb_amp 1e15
v_fb_force fb_force 0 0.7
