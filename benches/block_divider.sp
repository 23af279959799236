* ldo_divider block bench
.include $ROOT/build/netlist/ldo_divider.spice
.param vdd=1.8 rng=1

vout vout 0 dc 1.4 ac 1
xdivider vout fb 0 ldo_divider

* amplifier input device as the load on fb, its source and drain held so that
* its own channel noise does not reach fb
xinput side fb tail 0 sky130_fd_pr__nfet_01v8_lvt L=5 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0
vside side 0 1.0
vtail tail 0 0.25

.control
op
let ratio = v(fb) / v(vout)
let current_ua = 1e6 * abs(i(vout))
let total_kohm = 1.4 / abs(i(vout)) / 1000
echo "div_ratio = $&ratio"
echo "div_kohm = $&total_kohm"
echo "div_ua = $&current_ua"

* resistor noise check
noise v(fb) vout dec 20 100 1e6 1
setplot noise2
let noise_uv = 2e6 * onoise_total
echo "div_noise_uv = $&noise_uv"
let unit_uv = 2e6 * onoise_total_r.xdivider.xr_top_1.rbody_thermal
echo "div_unit_noise_uv = $&unit_uv"
.endc
.end
