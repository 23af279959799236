* bias and error amplifier readings for the behavioural model
.include $ROOT/build/netlist/ldo_bias.spice
.include $ROOT/build/netlist/ldo_ea.spice
.include $ROOT/benches/sources.spice
.param vdd=1.8 rng=1
.param fb_dc=0.7 fb_ac=1 pg_ac=0
.param pg_hold=1.0

v_in vin_source 0 {vdd}
r_in vin_source vin 0.1
v_range range_source 0 {rng*vdd}
r_range range_source range 1k

* output and pass gate held, amplifier bias taken from the bias block
v_out vout 0 1.4
v_ibn ibn_bias ibn 0
xbias vin 0 ibias range ibn_bias vout ldo_bias
xamp vin 0 fb vref pg ibn ldo_ea
v_fb fb 0 dc {fb_dc} ac {fb_ac}
v_pg pg 0 dc {pg_hold} ac {pg_ac}

.control
save all

* input that sets the pg current to zero at pg_hold
dc v_fb 0.68 0.72 0.05m
let balance = -1
meas dc balance when i(v_pg)=0 cross=1
if balance < 0
  echo "error: no balance between 0.68 and 0.72 V"
  quit 1
end
let result = balance - 0.7
set offset_v = $&result
set balance_v = $&balance
alterparam fb_dc = $balance_v
reset

* supply currents at balance
op
let result = v(pg)
set pg_hold_v = $&result
let result = 1e6 * i(v_ibn)
set ibn_ua = $&result
let result = -1e6 * i(v_out)
set preload_ua = $&result
let result = -1e6 * i(v_in)
set supply_ua = $&result
let result = 1e6 * i(v_bias_pin)
set ibias_pin_ua = $&result

* transconductance over frequency, and its fall to 1/sqrt(2)
ac dec 40 1k 1g
let gm = mag(i(v_pg))
let result = gm[0]
set gm_s = $&result
let corner_gm = gm[0] / sqrt(2)
let pole = -1
meas ac pole when gm=$&corner_gm fall=1
if pole < 0
  echo "error: transconductance does not fall below 1/sqrt(2) by 1 GHz"
  quit 1
end
set pole_hz = $&pole
let cin = -imag(i(v_fb)) / (2 * pi * frequency)
meas ac result find cin at=1meg
set cin_f = $&result

* output admittance at pg
alterparam fb_ac = 0
alterparam pg_ac = 1
reset
ac lin 1 1k 1k
let result = -real(i(v_pg))
set gout_s = $&result
ac lin 1 1meg 1meg
let result = -imag(i(v_pg)) / (2 * pi * 1meg)
set cout_f = $&result

echo "amp_offset_v = $offset_v"
echo "amp_pg_hold_v = $pg_hold_v"
echo "ibn_ua = $ibn_ua"
echo "preload_ua = $preload_ua"
echo "supply_ua = $supply_ua"
echo "ibias_pin_ua = $ibias_pin_ua"
echo "amp_gm_s = $gm_s"
echo "amp_pole_hz = $pole_hz"
echo "amp_cin_f = $cin_f"
echo "amp_gout_s = $gout_s"
echo "amp_cout_f = $cout_f"
.endc
.end
