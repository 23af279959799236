* error amplifier: push and pull current at pg, pair headroom, gm and offset
.include $ROOT/build/netlist/ldo_ea.spice
.param vdd=1.8 rng=1
.param ibn_ua={1.5 + 0.3*rng}
.csparam push_due_at={2u + 200n - 180n*rng}
.csparam pull_due_at={10u + 200n - 180n*rng}

* supply and bias
vsupply supply 0 {vdd}
vsense supply supply_sense 0
rsupply supply_sense vin 0.1
ibn supply ibn {ibn_ua*1u}
rbn supply ibn 10meg
cbn supply ibn 1p
vrange range_flag 0 {rng}

* reference and feedback
vref ref_source 0 0.7
rref ref_source ref 10k
cref ref 0 1p
vfb fb_source 0 dc 0.7 ac 1 pwl(0 0.7 2u 0.7 2.01u 0.75 6u 0.75 6.01u 0.7 10u 0.7 10.01u 0.65 14u 0.65 14.01u 0.7)
rfb fb_source fb 10k

* pass gate held, its current measured
vpg pg 0 1.0

xea vin 0 fb ref pg ibn ldo_ea

.control
save i(vpg) i(vsense) v(vin) v(range_flag) v(xea.side_a) v(xea.side_b) v(xea.tail) v(fb)
save i(v.xea.v_pull_tail_sense) i(v.xea.v_push_tail_sense)
save v(xea.pull_sense) v(xea.push_sense) v(xea.pull_gate) v(xea.push_gate)

* gm and operating point
op
ac lin 1 100 100
let gm_us = mag(i(vpg)) * 1e6
echo "gm_us = $&gm_us"

* systematic offset
dc vfb 0.68 0.72 0.25m
let offset_v = -1
meas dc offset_v when i(vpg)=0 cross=1
if offset_v < 0
  echo "offset_mv = none"
else
  let offset = (offset_v - 0.7) * 1000
  echo "offset_mv = $&offset"
end

* each sensing node at balance and each tail's onset, fb swept out from balance both ways
set wr_singlescale
set wr_vecnames
dc vfb 0.7 0.62 -1m
let pg_current = i(vpg)
let pull_tail = i(v.xea.v_pull_tail_sense)
let push_tail = i(v.xea.v_push_tail_sense)
let pull_sense = v(xea.pull_sense)
let push_sense = v(xea.push_sense)
let pull_gate = v(xea.pull_gate)
let push_gate = v(xea.push_gate)
wrdata sweep_down.txt fb pg_current pull_tail push_tail pull_sense push_sense pull_gate push_gate
dc vfb 0.7 0.78 1m
let pg_current = i(vpg)
let pull_tail = i(v.xea.v_pull_tail_sense)
let push_tail = i(v.xea.v_push_tail_sense)
let pull_sense = v(xea.pull_sense)
let push_sense = v(xea.push_sense)
let pull_gate = v(xea.pull_gate)
let push_gate = v(xea.push_gate)
wrdata sweep_up.txt fb pg_current pull_tail push_tail pull_sense push_sense pull_gate push_gate

* push and pull after 50 mV steps
tran 0.5n 16u 0 1n
meas tran iq_balance find i(vsense) at=1.99u
meas tran side_a_balance find v(xea.side_a) at=1.99u
meas tran side_b_balance find v(xea.side_b) at=1.99u
meas tran tail_balance find v(xea.tail) at=1.99u
let pair_vds = min(side_a_balance - tail_balance, side_b_balance - tail_balance)
let iq_ua = iq_balance * 1e6
echo "iq_ea_ua = $&iq_ua"
echo "pair_vds = $&pair_vds"

* the tail loops must hold still at balance
meas tran iq_high max i(vsense) from=1u to=1.99u
meas tran iq_low min i(vsense) from=1u to=1.99u
let ripple_ua = (iq_high - iq_low) * 1e6
echo "balance_ripple_ua = $&ripple_ua"

let pg_out = i(vpg)
let pg_in = -i(vpg)
meas tran push_peak max pg_out from=2u to=6u
meas tran pull_peak max pg_in from=10u to=14u
let push_peak_ua = push_peak * 1e6
let pull_peak_ua = pull_peak * 1e6
echo "push_peak_ua = $&push_peak_ua"
echo "pull_peak_ua = $&pull_peak_ua"

* load and tail headroom at the peaks
let load_vsg_a = v(vin) - v(xea.side_a)
let load_vsg_b = v(vin) - v(xea.side_b)
meas tran vsg_push max load_vsg_a from=2u to=6u
meas tran vsg_pull max load_vsg_b from=10u to=14u
meas tran tail_push min v(xea.tail) from=2u to=6u
meas tran tail_pull min v(xea.tail) from=10u to=14u
let load_vsg_peak = max(vsg_push, vsg_pull)
let tail_vds_peak = min(tail_push, tail_pull)
echo "load_vsg_peak = $&load_vsg_peak"
echo "tail_vds_peak = $&tail_vds_peak"

* current delivered by the budget's deadline, 20 ns fast and 200 ns slow, and the time to half the peak
meas tran push_due find pg_out at=$&push_due_at
meas tran pull_due find pg_in at=$&pull_due_at
let push_due_ua = push_due * 1e6
let pull_due_ua = pull_due * 1e6
echo "push_due_ua = $&push_due_ua"
echo "pull_due_ua = $&pull_due_ua"
let push_half = push_peak / 2
let pull_half = pull_peak / 2
meas tran push_cross when pg_out=$&push_half rise=1 from=2u to=6u
meas tran pull_cross when pg_in=$&pull_half rise=1 from=10u to=14u
let push_delay = (push_cross - 2u) * 1e9
let pull_delay = (pull_cross - 10u) * 1e9
echo "push_delay_ns = $&push_delay"
echo "pull_delay_ns = $&pull_delay"
.endc
.end
