* pass device drive, gate swing and gate capacitance
.include $ROOT/build/netlist/ldo_pass.spice
.param vdd=1.8 rng=1

vsupply supply 0 {vdd}
rsupply supply vin 0.1
vgate pg 0 dc 1.0 ac 1
vload out 0 1.40
xpass vin pg out 0 ldo_pass

.control
save all
dc vgate 0 2 1m
let id = i(vload)
let vsg = v(vin) - v(pg)
let gm = -deriv(id)

* every gate voltage below steers an alter, so a missed crossing must stop the run
let gate_10ma = -1
let gate_2ma = -1
let gate_0p5ma = -1
let gate_0p05ma = -1
meas dc gate_10ma when id=10m
meas dc gate_2ma when id=2m
meas dc gate_0p5ma when id=0.5m
meas dc gate_0p05ma when id=50u
if gate_10ma < 0 | gate_2ma < 0 | gate_0p5ma < 0 | gate_0p05ma < 0
  echo "error: load current out of the pg sweep"
  quit 1
end
meas dc source_gate_10ma find vsg at=$&gate_10ma
meas dc source_gate_2ma find vsg at=$&gate_2ma
meas dc source_gate_0p5ma find vsg at=$&gate_0p5ma
meas dc source_gate_0p05ma find vsg at=$&gate_0p05ma
meas dc transconductance find gm at=$&gate_0p05ma

* plots change with each analysis, so the results are kept as variables
set vsg_10ma = $&source_gate_10ma
set vsg_0p5ma = $&source_gate_0p5ma
set vsg_0p05ma = $&source_gate_0p05ma
let result = transconductance * 1000
set gm_0p05ma_ms = $&result
let result = source_gate_10ma - source_gate_0p5ma
set gate_swing_v = $&result
let result = source_gate_2ma - source_gate_0p05ma
set gate_swing_slow_v = $&result
set gate_10ma = $&gate_10ma
set gate_0p05ma = $&gate_0p05ma

alter vgate dc = $gate_10ma
ac lin 1 1meg 1meg
let result = abs(imag(i(vgate))) / (2 * pi * 1meg) * 1e12
set cgate_pf = $&result
alter vgate dc = $gate_0p05ma
ac lin 1 1meg 1meg
let result = abs(imag(i(vgate))) / (2 * pi * 1meg) * 1e12
set cgate_0p05ma_pf = $&result

* dropout case at the low supply whatever vdd is
alter vsupply dc = 1.70
alter vload dc = 1.45
alter vgate dc = 0.35
op
let result = i(vload) * 1000

echo "i_dropout_ma = $&result"
echo "vsg_10ma = $vsg_10ma"
echo "vsg_0p5ma = $vsg_0p5ma"
echo "vsg_0p05ma = $vsg_0p05ma"
echo "gm_0p05ma_ms = $gm_0p05ma_ms"
echo "cgate_pf = $cgate_pf"
echo "cgate_0p05ma_pf = $cgate_0p05ma_pf"
echo "gate_swing_v = $gate_swing_v"
echo "gate_swing_slow_v = $gate_swing_slow_v"
.endc
.end
