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

* one unit alone in a divider of its own, with the same loads on its fb, for a unit's
* share of the noise. The units of the extracted divider are renumbered, so they cannot
* be named here.
vunit unit_vout 0 dc 1.4 ac 1
xunit unit_vout unit_top 0 sky130_fd_pr__res_high_po W=1.41 L=46.3
xunit_upper unit_top unit_fb 0 sky130_fd_pr__res_high_po W=1.41 L={15 * 46.3}
xunit_lower unit_fb 0 0 sky130_fd_pr__res_high_po W=1.41 L={16 * 46.3}
xunit_ff unit_fb unit_vout sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
xunit_input side unit_fb tail 0 sky130_fd_pr__nfet_01v8_lvt L=5 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0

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

noise v(unit_fb) vunit dec 20 100 1e6 1
setplot noise4
let unit_uv = 2e6 * onoise_total_r.xunit.rbody_thermal
echo "div_unit_noise_uv = $&unit_uv"
.endc
.end
