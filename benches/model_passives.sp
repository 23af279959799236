* divider and bench load for the behavioural model
.include $ROOT/build/netlist/ldo_divider.spice
.include $ROOT/benches/sources.spice
.param vdd=1.8 rng=1

* bench load on vout, divider alone, and divider with fb held
v_load vout 0 dc 1.4 ac 1
v_free free_out 0 dc 1.4 ac 0
x_free free_out free_fb 0 ldo_divider
v_top top_out 0 dc 1.4 ac 0
v_held held_fb 0 dc 0.7 ac 0
x_held top_out held_fb 0 ldo_divider

.control
op
let result = v(free_fb) / 1.4
set ratio = $&result
let result = -1.4 / i(v_free)
set total_ohm = $&result

* the held divider at 1 MHz: vout driven, then fb driven
alter v_top ac = 1
ac lin 1 1meg 1meg
let result = -imag(i(v_load)) / (2 * pi * 1meg)
set load_f = $&result
let result = imag(i(v_held)) / (2 * pi * 1meg)
set cff_f = $&result
let result = -imag(i(v_top)) / (2 * pi * 1meg)
set top_f = $&result
alter v_top ac = 0
alter v_held ac = 1
ac lin 1 1meg 1meg
let result = -imag(i(v_held)) / (2 * pi * 1meg)
set fb_f = $&result

let result = $ratio * $total_ohm
echo "divider_bottom_ohm = $&result"
let result = (1 - $ratio) * $total_ohm
echo "divider_top_ohm = $&result"
echo "divider_cff_f = $cff_f"
let result = $top_f - $cff_f
echo "divider_cout_f = $&result"
let result = $fb_f - $cff_f
echo "divider_cfb_f = $&result"
echo "load_cap_f = $load_f"
.endc
.end
