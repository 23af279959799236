* error amplifier's class-A stage and added tails for the behavioural model
.include $ROOT/build/netlist/ldo_ea.spice
.param vdd=1.8 rng=1
.param ibn_ua={1.5 + 0.3*rng}
.param balance_v=0.7 tails=1 error_step=0.05

v_in vin 0 {vdd}
i_bn vin ibn {ibn_ua*1u}
v_ref ref 0 0.7

* input at the balance plus an error: steps of the budget's 50 mV up, back, down and back
v_balance balance 0 {balance_v}
v_error fb balance dc 0 pwl(0 0 100n 0 101n {error_step} 600n {error_step} 601n 0 1.1u 0
+ 1.101u {-error_step} 1.6u {-error_step} 1.601u 0 2u 0)
v_pg pg 0 1.0
xea vin 0 fb ref pg ibn ldo_ea

* with tails=0 each added tail's gate is held at ground, which leaves the class-A stage alone
r_push_off xea.push_gate 0 {1e-3 + tails*1e12}
r_pull_off xea.pull_gate 0 {1e-3 + tails*1e12}

.control
save v(fb) v(balance) i(v_pg) v(xea.push_gate) v(xea.pull_gate)

* input that sets the pg current to zero
dc v_balance 0.68 0.72 0.05m
let balance = -1
meas dc balance when i(v_pg)=0 cross=1
if balance < 0
  echo "error: no balance between 0.68 and 0.72 V"
  quit 1
end
set balance_v = $&balance
alterparam balance_v = $balance_v
reset

* pg current over the error each way from balance, then the steps, with the tails and without
dc v_error 0 0.15 1m
wrdata tails_push_on.txt i(v_pg)
dc v_error 0 -0.15 -1m
wrdata tails_pull_on.txt i(v_pg)
tran 0.1n 2u
let error = v(fb) - v(balance)
wrdata tails_step_on.txt error i(v_pg)

alterparam tails = 0
reset
dc v_error 0 0.15 1m
wrdata tails_push_off.txt i(v_pg)
dc v_error 0 -0.15 -1m
wrdata tails_pull_off.txt i(v_pg)
tran 0.1n 2u
let error = v(fb) - v(balance)
wrdata tails_step_off.txt error i(v_pg)

echo "tails_balance_v = $balance_v"
echo "tails_grid = 0.001 151"
echo "tails_steps = 100e-9 600e-9 1.1e-6 1.6e-6"
.endc
.end
