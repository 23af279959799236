* ldo_bias block bench
.include $ROOT/build/netlist/ldo_bias.spice
.param vdd=1.8 rng=1

vsupply supply 0 {vdd}
rsupply supply vin 0.1
vsense vin vin_bias 0

ibias vin ibias_source 1u
rbias vin ibias_source 10meg
cbias vin ibias_source 1p
vpin ibias_source ibias 0

vrange range_source 0 {rng*vdd}
rrange range_source range 1k

vout vout 0 1.4

xbias vin_bias 0 ibias range ibn vout ldo_bias

* amplifier input diode stand-in
vibn ibn ibn_load 0
xload ibn_load ibn_load 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* second copy with ibn forced by a swept source
vsupply2 supply2 0 {vdd}
rsupply2 supply2 vin2 0.1
ibias2 vin2 ibias2 1u
rbias2 vin2 ibias2 10meg
cbias2 vin2 ibias2 1p
vrange2 range_source2 0 {rng*vdd}
rrange2 range_source2 range2 1k
vout2 vout2 0 1.4
vforce ibn2 0 0.65
xbias2 vin2 0 ibias2 range2 ibn2 vout2 ldo_bias

.control
op
let ibn_ua = 1e6 * i(vibn)
let preload_ua = -1e6 * i(vout)
let pin_ua = 1e6 * i(vpin)
let branch_ua = 1e6 * i(vsense) - ibn_ua
let pin_v = v(ibias)
let ibn_v = v(ibn)
echo "ibn_ua = $&ibn_ua"
echo "preload_ua = $&preload_ua"
echo "ibias_pin_v = $&pin_v"
echo "ibias_pin_ua = $&pin_ua"
echo "bias_branch_ua = $&branch_ua"
echo "ibn_node_v = $&ibn_v"

dc vforce 0.4 0.9 0.01
let ibn_sweep = i(vforce)
let change_pct = 100 * (vecmax(ibn_sweep) - vecmin(ibn_sweep)) / vecmin(ibn_sweep)
echo "ibn_change_pct = $&change_pct"
.endc
.end
