* pass device table and capacitances for the behavioural model
.include $ROOT/build/netlist/ldo_pass.spice
.param vdd=1.8 rng=1

* gate and drain set below vin by their own sources
v_in vin 0 {vdd}
v_gate vin pg dc 0.8 ac 0
v_drain vin drain dc {vdd - 1.4} ac 0
xpass vin pg drain 0 ldo_pass

.control
save all

* source-drain current over the grid, the gate step first
dc v_gate 0 2 5m v_drain 0 2 25m
let current = -i(v_drain)
wrdata pass_table.txt current
echo "pass_grid = 0.005 401 0.025 81"

* gate and drain capacitance, and the gate's share of the drain one, at the output's V_SD
foreach vsg 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50 1.55 1.60 1.65 1.70 1.75 1.80 1.85 1.90 1.95 2.00
  alter v_gate dc = $vsg
  alter v_gate ac = 1
  alter v_drain ac = 0
  ac lin 1 1meg 1meg
  let result = -imag(i(v_gate)) / (2 * pi * 1meg)
  set gate_total = $&result
  alter v_gate ac = 0
  alter v_drain ac = 1
  ac lin 1 1meg 1meg
  let result = -imag(i(v_drain)) / (2 * pi * 1meg)
  set drain_total = $&result
  let result = imag(i(v_gate)) / (2 * pi * 1meg)
  echo "pass_cap $vsg $gate_total $&result $drain_total"
end
.endc
.end
