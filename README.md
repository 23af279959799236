# slofast-ldo

slofast-ldo is an output-capacitorless low-dropout regulator on SKY130 for a CMOS image sensor. It makes 1.400 V within 35 mV, untrimmed, from the 1.70 to 1.95 V rail, and recovers from bursts of column loads with only the 100 pF of on-chip load capacitance. A static pin selects the slow range (0.05 to 2 mA, standby) or the fast range (0.05 to 10 mA, readout).

The loop has two stages. A current-mirror error amplifier on an nfet_01v8_lvt pair with a cross-coupled PMOS gain-boost load drives the gate of a segmented pfet_01v8 pass device, a res_high_po divider returns half of the output, and a Miller network (Cc with Rz, and a direct Cd) from the pass gate to the output splits the poles. Two added tail transistors in the amplifier form positive-feedback loops. Each is driven from a sensing diode that conducts only while a sixth of its side's current exceeds 1.5 times a sixth of the other side's, so at balance the added tails carry a fraction of a microampere and the loops' gain is below 0.04 at the four corners (pfloop, extracted leaves). A source follower holds each sensing node about 0.1 V below the gate voltage at which its tail carries 1 uA, from a replica of the added tail biased from ibn, so the node rests near conduction at every corner without a standing current that would cancel the threshold. Once the input error passes 11.6 to 17.3 mV (block_ea, extracted leaves), that side's sensing diode conducts, the tail current regenerates, and the amplifier pushes or pulls extra current at the pass gate until the loop's gain falls or a series limit gated by the bias caps it. The fast range adds a 30 uA preload at the output, which holds the pass device out of deep weak inversion, and raises the amplifier's bias by a sixth.

```
            vin ─────────────┬──────────────────────────┐
                             │                          │
 ibias ──► ┌──────────┐ ibn ┌┴───────────────┐   pg    ┌┴───────────┐
 range ──► │ ldo_bias ├───► │     ldo_ea     ├────┬──► │  ldo_pass  │
           └────┬─────┘     │ lvt pair,      │    │    └┬───────────┘
 vref ──────────┼─────────► │ boost load,    │    │     │
                │   fb ┌──► │ push and pull  │  ┌─┴─────┴────┐
                │      │    │ tails          │  │ ldo_miller │  Cc + Rz, Cd
                │      │    └────────────────┘  └─────┬──────┘
     preload    │      │                              │
  (fast range)  └──────┼─────────────────────────────►├───────► vout
                       └────────── ldo_divider ◄──────┘
                                   R1 = R2, Cff         100 pF on the bench
```

## Results

The figures below are from `signoff run signoff/ldo.toml` on the committed sources, as `make test` runs it. Every row was simulated with all five leaves extracted from their layout by Magic, capacitance only, with each transistor's parallel fingers joined into one instance (`scripts/fingers.tcl`), and with the estimated wire loads between the blocks of `spice/ldo_loop.spice`, since no top cell joins the leaves yet. Corners are tt (1.80 V, 27 C), ss_cold (1.70 V, -20 C, passives high), ss_hot (1.70 V, 85 C, passives high) and ff_cold (1.95 V, -20 C, passives low). Fast transistors at 85 C are inside the operating conditions but not among these corners. The output is highest there (slow range, light load, 1.95 V), above the highest value given here. Mismatch rows use 30 fixed-seed samples at tt, and at ss_hot where named. The worst value over the row's corners and conditions is given.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row with its minimum, typical and maximum over the corners, the drawn leaves' rows, layout and area, plots of the load step, loop gain, supply rejection, noise and start-up, the comparison below, the model's agreement and readout record, the behaviour outside the specification, and what is not met. `make datasheet` writes it from the last sign-off reports and its own runs.

| Row | Limit | Worst | Where | Status | From |
|---|---|---|---|---|---|
| Output, lowest over loads, supply and range | at least 1.365 V | 1.3938 V | ss_cold, fast, 1.70 V | met | extracted leaves |
| Output, highest over loads, supply and range | at most 1.435 V | 1.4054 V | ss_hot, slow, 1.95 V | met | extracted leaves |
| Output, mean and 3 sigma of mismatch | 1.365 to 1.435 V | 1.3787 to 1.4210 V | tt, slow | met | extracted leaves |
| Output mismatch sigma (stretch) | at most 11.7 mV | 7.04 mV | tt, slow | met | extracted leaves |
| Output error goal, offset plus 3 sigma | at most 35 mV | 27.3 mV | four corners | met | extracted leaves |
| Phase margin, 0.05 mA to full load | at least 45 deg | 59.1 deg | tt, slow | met | extracted leaves |
| Pull positive-feedback loop gain | at most 0.999 | 0.035 | ss_cold, fast | met | extracted leaves |
| Push positive-feedback loop gain | at most 0.999 | 0.019 | ff_cold, slow | met | extracted leaves |
| Cross-coupled load loop gain | at most 0.999 | 0.058 | ss_cold, fast | met | extracted leaves |
| Start-up from the input ramp | at most 50 us | 9.4 us | ss_hot, fast | met | extracted leaves |
| Fast undershoot, 0.5 to 10 mA in 100 ns | at most 250 mV | 171.1 mV | ss_hot | met | extracted leaves |
| Fast overshoot, 10 to 0.5 mA in 100 ns | at most 250 mV | 117.4 mV | ss_hot | met | extracted leaves |
| Slow undershoot, 0.05 to 2 mA in 1 us | at most 200 mV | 69.2 mV | ss_hot | met | extracted leaves |
| Slow overshoot, 2 to 0.05 mA in 1 us | at most 200 mV | 68.4 mV | ss_hot | met | extracted leaves |
| Line step, 1.95 to 1.70 V in 1 us at full load, settled change | at most 10 mV | 3.42 mV | ss_hot, fast | met | extracted leaves |
| Output noise, 100 Hz to 1 MHz, 10 mA | at most 200 uV | 119.8 uV | ss_hot | met | extracted leaves |
| Ground current, slow range, 0.05 mA | at most 25 uA | 21.1 uA | tt | met | extracted leaves |
| Ground current, fast range, 0.05 mA | at most 80 uA | 51.1 uA | tt | met | extracted leaves |
| Use case, worst settled error | at most 35 mV | 6.2 mV | ss_cold | met | extracted leaves |
| Model undershoot against transistors | at most 20% | 3.9% | ff_cold | met | model and extracted leaves |
| Supply rejection at 100 kHz (stretch) | at least 20 dB | 20.7 dB | ss_hot, slow | met | extracted leaves |
| Fast step recovery to 1% (stretch) | at most 2 us | 0.45 us | ss_hot | met | extracted leaves |

During the 1 us fall itself the output moves several times further than its settled change, and no row limits that excursion.

The project's own rows from the design reviews:

| Row | Limit | Worst | Where | Status | From |
|---|---|---|---|---|---|
| Start-up with vref and ibias 20 us late | at most 50 us | 26.2 us | ss_cold, slow | met | extracted leaves |
| Pull loop gain over mismatch | at most 0.999 | 0.162 | tt, fast | met | extracted leaves |
| Push loop gain over mismatch | at most 0.999 | 0.058 | tt, slow | met | extracted leaves |
| Fast undershoot over mismatch | at most 250 mV | 143.3 mV | tt | met | extracted leaves |
| Fast overshoot over mismatch | at most 250 mV | 132.0 mV | tt | met | extracted leaves |
| Fast undershoot over mismatch, ss_hot at 1.70 and 1.95 V | at most 250 mV | 178.1 mV | ss_hot, 1.70 V | met | extracted leaves |
| Fast overshoot over mismatch, ss_hot at 1.70 and 1.95 V | at most 250 mV | 163.7 mV | ss_hot, 1.70 V | met | extracted leaves |
| Ground current 5 us after the burst, above idle | at most 3 uA | 0.0000001 uA | tt | met | extracted leaves |
| Fast undershoot, ss at 1.95 V | at most 250 mV | 170.6 mV | ss_hot | met | extracted leaves |
| Fast overshoot, ss at 1.95 V | at most 250 mV | 107.2 mV | ss_hot | met | extracted leaves |
| Slow undershoot, ss at 1.95 V | at most 200 mV | 70.6 mV | ss_hot | met | extracted leaves |
| Slow overshoot, ss at 1.95 V | at most 200 mV | 66.2 mV | ss_hot | met | extracted leaves |
| Push current at pg 20 ns after a 50 mV step, fast | at least 100 uA | 3.85 uA | ss_hot | missed | extracted leaves |
| Pull current at pg 20 ns after a 50 mV step, fast | at least 100 uA | 3.42 uA | ss_hot | missed | extracted leaves |
| Push current at pg 200 ns after a 50 mV step, slow | at least 10 uA | 21.9 uA | ss_hot | met | extracted leaves |
| Pull current at pg 200 ns after a 50 mV step, slow | at least 10 uA | 20.6 uA | ss_hot | met | extracted leaves |
| Push current at pg 200 ns, slow, ff at 1.70 V, -20 and 85 C | at least 10 uA | 15.4 uA | ff, -20 C | met | extracted leaves |
| Pull current at pg 200 ns, slow, ff at 1.70 V, -20 and 85 C | at least 10 uA | 14.5 uA | ff, -20 C | met | extracted leaves |
| Tail node at the peak tail current after a 50 mV step | at least 0.15 V | 0.105 V | ss_cold, fast | missed | extracted leaves |
| Ripple after the fast step | at most 1 mV | 0.000042 mV | ss_hot | met | extracted leaves |
| Ripple after the slow step | at most 1 mV | 0.000004 mV | ss_hot | met | extracted leaves |
| Ripple after start-up | at most 1 mV | 0.000001 mV | tt, fast | met | extracted leaves |
| Ripple after the late start-up | at most 1 mV | 0.000001 mV | ss_cold, slow | met | extracted leaves |
| Ripple after the column burst | at most 1 mV | 0.000016 mV | ss_hot | met | extracted leaves |
| Idle tail over the fixed tail | at most 4 | 1.05 | ff_cold, slow | met | extracted leaves |
| Idle tail over the fixed tail, over mismatch | at most 4 | 1.21 | tt, fast | met | extracted leaves |
| Tail firings after the fast edge's ramp | at most 0 | 0 | every corner | met | extracted leaves |
| Tail firings after the slow edge's ramp | at most 0 | 0 | every corner | met | extracted leaves |
| Lag from a tail's static threshold to 1 uA, fast step | at most 10 ns | 19.8 ns | ss_hot | missed | extracted leaves |
| The same over mismatch, ss_hot at 1.70 and 1.95 V | at most 10 ns | 22.3 ns | ss_hot, 1.70 V | missed | extracted leaves |
| Ripple after the range changes at 0.05 mA | at most 1 mV | 0.000016 mV | ss_hot | met | extracted leaves |
| Tail firings after the range changes at 0.05 mA | at most 0 | 0 | every corner | met | extracted leaves |
| Pull sensing node at balance below its tail's 1 uA gate voltage | 0.05 to 0.2 V | 0.069 to 0.114 V | every corner, both ranges | met | extracted leaves |
| Push sensing node at balance below its tail's 1 uA gate voltage | 0.05 to 0.2 V | 0.070 to 0.119 V | every corner, both ranges | met | extracted leaves |
| Pull sensing node over mismatch | 0.05 to 0.2 V | 0.011 to 0.139 V | tt, both ranges | missed | extracted leaves |
| Push sensing node over mismatch | 0.05 to 0.2 V | 0.032 to 0.124 V | tt, both ranges | missed | extracted leaves |
| Undershoot advantage over the plain copy at equal supply | at least 20% | -8.3% (up to 2.4%) | ff_cold | missed | extracted leaves |
| Overshoot advantage over the plain copy at equal supply | at least 20% | 17.4% (up to 39.0%) | ff_cold | missed | extracted leaves |
| Model overshoot against transistors | at most 20% | 10.5% | ss_hot | met | model and extracted leaves |
| Phase margin with reserve, 0.05 mA to full load | at least 55 deg | 59.1 deg | tt, slow | met | extracted leaves |
| Share of a vout swing at pg, full load | at least 0.7 | 0.720 | ff_cold, fast | met | extracted leaves |
| Column burst undershoot, 0.05 to 10 mA in 100 ns (stretch) | at most 250 mV | 310.0 mV | ss_hot | missed | extracted leaves |
| Column burst overshoot, 10 to 0.05 mA in 100 ns (stretch) | at most 250 mV | 141.0 mV | ss_hot | met | extracted leaves |
| Tail firings after the column burst's ramps (stretch) | at most 0 | 1 | every corner | missed | extracted leaves |
| Lag from a tail's static threshold to 1 uA, column burst (stretch) | at most 10 ns | 19.5 ns | ss_hot | missed | extracted leaves |

Every row that is missed stands in `signoff/pending` with its figure, and `signoff run signoff/ldo.toml` ends with SIGNOFF OPEN. Stretch rows gate nothing and are printed as met or missed. Its three planted faults are a divider string one unit short, caught by vout_high, the threshold sinks drawn at the side diodes' width, caught by sensing_rest_below_pull, and the cross-coupled pair drawn at L = 0.5 um, which raises the load loop gain to 0.56 at most and is caught by no row, so it stands in `signoff/pending` as a listed miss. The tails do not build their current within the budget's 20 ns, nor reach 1 uA within 10 ns of fb passing their static threshold, because the sense copies follow the side nodes (design notes, Error amplifier). The load-step rows that the tails serve are met at every corner and over mismatch at ss_hot, with no firing after either ramp. The column burst from 0.05 mA, a stretch row, falls 310.0 mV at ss_hot and 258.5 mV at tt and fires one tail after a ramp at every corner, and the one attempt at making the pull tail fire within its lag was not kept (design notes, Column burst from idle, first attempt). Against the equal-supply plain copy with k = 0.5 the design's undershoot advantage is at most 2.4%, and at tt and ff_cold the plain copy undershoots less (see Comparison). The sensing nodes' rest points over mismatch reach below their 0.05 V floor in the fast range at tt, because the floor lies within 3 sigma of the mean (design notes, Rest point under its floor over mismatch). The drawn configuration `signoff/core.toml` ends with SIGNOFF PASS (see Layout).

At balance each sensing node rests 0.069 to 0.119 V below the gate voltage at which its tail carries 1 uA, and the tails reach 1 uA 11.6 to 17.3 mV of fb away from balance (block_ea, extracted leaves). The block bench prints these onsets as `pull_onset_mv` and `push_onset_mv` without a row.

A late firing is a rise of either added tail's current through half its peak on that edge, and through at least 1 uA, that starts after the edge's ramp and before the next edge. The lag runs from fb passing a tail's static threshold, the fb at which that tail carries 1 uA in a dc sweep of the same instance and sample with the main loop open, to that tail carrying 1 uA in the transient. The step, use-case and amplifier benches read each group of added tails through one 0 V source (v_pull_tail_sense, v_push_tail_sense) that the scripts place by net, so that they also run on the extracted, renumbered core. Sign-off runs these benches through `benches/sensed.tcl`.

## Comparison without the positive-feedback devices

`make compare` runs the fast step (0.5 to 10 mA and back in 100 ns) at the four locked corners on the design and on three patched copies of ldo_ea. The first copy lacks every element with a terminal on a net that serves only the loops (pull_sense, pull_gate, pull_limit, push_sense, push_gate, push_limit, side_a_copy, side_b_copy and any net named clamp_*). In today's amplifier these are the four sense copies, both threshold sinks and their diodes, both sensing diodes, both links, both added tails and both series limits, the two clamps with the clamp's reference and replicas, and on the extracted leaves their parasitic capacitors too. The second copy then has its fixed tail scaled, every finger of it on the extracted leaves, until ldo_ea draws the design's supply current from vin within 1%. The current is read through a 0 V source at ldo_ea's vin pin, in the fast range at the step's resting load of 0.5 mA, after a 40 us transient. The scale factor comes from a proportional step and at most three secant steps, and the run fails if these do not reach 1%. The loops draw no current outside ldo_ea, and the script fails if another leaf holds a loop-only net.

The third copy is the first with its cross-coupled pair (m_cross_a and m_cross_b) widened to k = 0.5 against the diode loads, the size it had before the late bursts set the design's k = 0.2, and its fixed tail is then scaled to equal supply by the same steps, starting from the second copy's factor. The pair is found by net, as the pfets with a channel end on one side node and the gate on the other, directly or through the load_gate link, so the copy is also made on the extracted leaves. There each finger's width scales, with its junction areas and perimeters in proportion. The design and every copy print their k (`cross_ratio`).

`benches/stb.sp` then probes the main loop of each copy at the step's corner in the fast range, at its six loads from 0.05 to 10 mA, and the copy's lowest phase margin is printed beside its step (`pm_min`). An equal-supply copy can be judged against only if it reaches the 45 deg of the phase_margin row. At each corner the advantage rows take the valid equal-supply copy with the smaller undershoot, and use it for both edges, so that both figures compare the design with one circuit. Where neither copy reaches 45 deg there is nothing to judge against. The compare bench then prints every figure, followed by `compared with: none`, and exits with an error, so both advantage rows fail at that corner. `make compare` writes its table and then reports the corner as failed.

The first table is from `make compare` on the schematic netlists (`tclsh scripts/compare.tcl -corner NAME` at each corner, as `make datasheet` runs it). The supply is ldo_ea's current from vin at rest. Undershoot / overshoot in mV, each plain copy's lowest phase margin in the fast range from 0.05 to 10 mA, and the advantage against the copy judged against.

| Corner | ldo_ea supply, design and plain | Design | Without the loops | Equal supply, k = 0.2 | Equal supply, k = 0.5 | Judged against | Advantage, undershoot / overshoot |
|---|---|---|---|---|---|---|---|
| tt | 15.04 and 11.55 uA | 127.1 / 100.2 | 161.5 / 181.2, 66.2 deg | 131.4 / 161.4, 61.3 deg (tail x1.24) | 123.8 / 145.3, 48.3 deg (tail x1.31) | k = 0.5 | -2.6 / 31.0% |
| ss_cold | 14.66 and 11.36 uA | 105.8 / 84.2 | 144.2 / 157.6, 67.3 deg | 117.7 / 139.8, 62.1 deg (tail x1.21) | 110.3 / 125.6, 48.3 deg (tail x1.28) | k = 0.5 | 4.1 / 33.0% |
| ss_hot | 15.03 and 11.62 uA | 155.5 / 92.6 | 206.8 / 214.0, 67.1 deg | 175.9 / 194.8, 62.4 deg (tail x1.22) | 164.9 / 178.5, 49.8 deg (tail x1.29) | k = 0.5 | 5.7 / 48.1% |
| ff_cold | 15.13 and 11.47 uA | 102.6 / 101.3 | 123.2 / 150.2, 66.7 deg | 100.5 / 132.5, 61.7 deg (tail x1.26) | 94.7 / 117.5, 48.0 deg (tail x1.34) | k = 0.5 | -8.4 / 13.9% |

The `compare` bench of `signoff/ldo.toml` runs the same comparison on the sign-off netlist at each corner. It prints every copy's figures, the copy judged against (`compared with:` and `compared_cross_ratio`), and `undershoot_advantage_pct` and `overshoot_advantage_pct`, each 100 (copy - design) / copy against that copy. The rows advantage_undershoot and advantage_overshoot hold both to at least 20%. With every leaf extracted (`signoff run signoff/ldo.toml`):

| Corner | ldo_ea supply, design and plain | Design | Without the loops | Equal supply, k = 0.2 | Equal supply, k = 0.5 | Judged against | Advantage, undershoot / overshoot |
|---|---|---|---|---|---|---|---|
| tt | 15.04 and 11.55 uA | 137.6 / 103.7 | 169.9 / 188.3, 65.8 deg | 140.2 / 168.6, 60.9 deg (tail x1.24) | 132.7 / 153.1, 46.9 deg (tail x1.31) | k = 0.5 | -3.7 / 32.3% |
| ss_cold | 14.58 and 11.23 uA | 116.0 / 80.8 | 152.5 / 164.3, 66.8 deg | 125.6 / 146.0, 61.4 deg (tail x1.21) | 118.0 / 132.5, 46.5 deg (tail x1.28) | k = 0.5 | 1.8 / 39.0% |
| ss_hot | 14.96 and 11.50 uA | 171.1 / 117.4 | 217.1 / 221.0, 66.7 deg | 186.3 / 202.4, 61.8 deg (tail x1.21) | 175.3 / 187.0, 48.2 deg (tail x1.29) | k = 0.5 | 2.4 / 37.2% |
| ff_cold | 15.21 and 11.61 uA | 109.7 / 102.3 | 129.7 / 155.8, 66.5 deg | 106.8 / 138.5, 61.5 deg (tail x1.27) | 101.4 / 123.8, 46.9 deg (tail x1.36) | k = 0.5 | -8.3 / 17.4% |

Every plain copy keeps more than 45 deg, and the copy with k = 0.5 undershoots less than the one with k = 0.2 at every corner, so it is the one judged against. Against it the design's undershoot advantage is -8.3 to 2.4% and its overshoot advantage 17.4 to 39.0% (extracted leaves), and both rows stand pending. Against the copy with k = 0.2 the advantages are -2.7 to 8.2% and 26.1 to 44.7%. On the schematic netlists the advantages against the k = 0.5 copy are -8.4 to 5.7% and 13.9 to 48.1%. With Cc at two units the plain amplifier gains as much loop bandwidth as the design, while the tails still reach 1 uA 15 to 20 ns after fb passes their threshold, when most of the dip is over (design notes, Advantage lost to the plain copy at k = 0.5).

## Behavioural model

`model/ldo_model.sv` is a real-number SystemVerilog model of the regulator for the chip's own simulations, run in Verilator with `--timing`. Its state is the voltage on pg, on vout, across Cc and on fb, the pair's error and the current of each added tail. The amplifier follows its transistors. The input error reaches the pair's side nodes through one pole, and the class-A stage turns it into I_A tanh(gm e / I_A) at pg, where gm is the gain at balance and I_A the stage's own saturation current on each side. Each added tail adds a current at pg whose static level L(e) is zero up to its threshold and then rises towards its peak. Below that level the tail regenerates from a seed x0 as dx/dt = (x + x0)(L - x) / ((L + I_A) tau_rise), so it grows faster the further the error is past the threshold, and above it the tail falls back with tau_fall. The output conductance and capacitance at pg complete the amplifier. The pass device is a table of current over V_SG and V_SD on a 5 by 25 mV grid, with its gate and drain capacitances over V_SG. Cc with Rz, Cd, the divider with Cff, the bench's 100 pF load and the wire loads are plain capacitors and resistors, and the preload and the ground current are constants for each range. It integrates with one fixed step of 50 ps (`STEP_NS`), and a missing, unreadable or incomplete parameter file stops it with `$fatal`.

| Port | Type | Function |
|---|---|---|
| vin | input real | input rail in V |
| vref | input real | reference in V |
| range | input logic | 0 slow, 1 fast |
| load_current | input real | current drawn from vout in A |
| vout | output real | output in V |
| ground_current | output real | ground current of the range in A |
| PARAMETERS | parameter string | parameter file, or `+ldo_parameters=` when empty |

`scripts/model.tcl` writes the parameter file at one corner from block simulations of that corner alone, never from the whole-circuit step that the model is compared with. The amplifier's parameters come from these decks, each in both ranges at the ibn that ldo_bias delivers:

| Parameter | Meaning | Fitted from |
|---|---|---|
| amp_gm, amp_pole | gain at balance and the frequency where it has fallen by 3 dB | `benches/model_ea.sp`, ac |
| amp_gain, amp_cout, amp_cin, amp_offset, amp_hold | output conductance and capacitance at pg, input capacitance, offset and the pg voltage at balance | `benches/model_ea.sp` |
| class_a_push, class_a_pull | class-A saturation current each way | `benches/model_tails.sp`, pg current 150 mV either side of balance with the added tails' gates held at ground |
| push_level, pull_level | each tail's static current at pg on a 1 mV grid to 150 mV | `benches/model_tails.sp`, dc sweeps with the tails less the same sweeps without them |
| push_seed, pull_seed, push_rise, pull_rise | seed and regeneration time constant | `benches/model_tails.sp`, 50 mV steps: the times to 10% and to 90% of the settled level |
| push_fall, pull_fall | fall time constant | the same steps: the time back to half the level after the error returns |

The seeds and time constants are found by replaying the model's own equations, at its own step, on the input that the deck recorded, so the fit needs no knowledge of how the amplifier senses its error. The pass device comes from `benches/model_pass.sp` (table and capacitances), the Miller network from `benches/block_miller.sp`, the divider, Cff and the bench's load from `benches/model_passives.sp`, and the wire loads from `spice/ldo_loop.spice`. The `model` bench of `signoff/ldo.toml` does the same on the sign-off netlist at each locked corner and prints the model's error in fast undershoot (`model_err_pct`, the locked row) and in fast overshoot (`model_overshoot_err_pct`, the project row `model_overshoot_agreement`) against `benches/step_fast.sp` on the same netlist. Both are held to 20%. The figures below are from the `model` bench of `signoff run signoff/ldo.toml` at each corner with every leaf extracted.

| Corner | Undershoot, model | Undershoot, transistors | Error | Overshoot, model | Overshoot, transistors | Error |
|---|---|---|---|---|---|---|
| tt | 132.8 mV | 137.3 mV | 3.3% | 101.1 mV | 106.2 mV | 4.8% |
| ss_cold | 113.2 mV | 116.5 mV | 2.8% | 79.8 mV | 81.3 mV | 1.8% |
| ss_hot | 167.2 mV | 171.4 mV | 2.5% | 108.6 mV | 123.5 mV | 12.1% |
| ff_cold | 104.9 mV | 109.1 mV | 3.8% | 99.0 mV | 105.1 mV | 5.8% |

The model reads a little low at every corner, most on the release at ss_hot (12.1%). `make model` also runs 1,000 pulses from 0.5 to 10 mA with 100 ns edges, 1 us at 10 mA in every 4 us row, on the model alone. At ss_hot the worst dip is 167.2 mV and the worst settled error 13.5 mV against 1.400 V (make model CORNER=ss_hot, model, fitted with every leaf extracted). The settled error is read 0.3 us before each release, 0.8 us after the load edge, where the output has not yet fully recovered (the transistors' fast step recovers to 1% in 0.78 us at ss_hot).

## Ports

| Port | Direction | Function |
|---|---|---|
| vin | supply | 1.70 to 1.95 V input rail |
| vout | output | 1.400 V, 0.05 to 2 mA (slow) or 10 mA (fast) |
| gnd | supply | ground and substrate |
| vref | input | 0.700 V reference, high impedance |
| ibias | input | 1.00 uA bias current, sunk into an NMOS diode |
| range | input | 0 V selects slow, vin selects fast; static, changed only between modes |

## Cells

Each block is an xschem leaf cell with the reason for each size beside its device. ldo_ea (`doc/ldo_ea.png`), ldo_miller (`doc/ldo_miller.png`) and ldo_bias (`doc/ldo_bias.png`) are drawn in xschem. The regular leaves, ldo_pass and ldo_divider, are typed out by `xschem/ldo_pass.tcl` and `xschem/ldo_divider.tcl`, which sit beside the schematics they write. `spice/ldo_loop.spice` (the leaves, the wire loads between them, and the main loop open at fb) and `spice/ldo.spice` are written by hand. The schematic pictures are xschem's SVG (`xschem -x -q --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc --preinit 'set dark_colorscheme 0' --svg --plotfile FILE.svg CELL.sch`), turned into PNG with `rsvg-convert` and ImageMagick.

| Cell | Content |
|---|---|
| ldo_bias | cascode mirror from ibias, range inverter, fast-range leg, 30 uA preload from vout whose switch gate ramps over some 100 ns |
| ldo_ea | lvt pair, cross-coupled boost load (k of 0.2), push and pull mirrors, tail at four times ibn, four sense copies of a sixth of a side with two threshold mirrors at 1.5 to 1, two sensing diodes with their clamps and the clamp's replica, push and pull tails with their series limits, three res_generic_m1 loop links |
| ldo_pass | pfet_01v8, 16 segments of 72 um at L = 0.15 um |
| ldo_miller | Cc 2.8 pF with Rz 18 kOhm, Cd 1.5 pF |
| ldo_divider | two strings of 16 res_high_po units (350 kOhm), Cff 1 pF |

## Make targets

| Target | Does |
|---|---|
| `make netlist` | netlists each leaf with xschem into `build/netlist/` |
| `make schematics` | types the regular leaves (ldo_pass, ldo_divider) out again with their scripts in `xschem/` |
| `make sim CORNER=ss TEMP=-20 RANGE=fast VIN=1.70` | runs loop AC (stb), the load step of that range, the line step and noise with ngspice at that condition, then the dc bench over the fixed seeds 1 to 10 of the mismatch models, one folder a run under `build/sim/`, and prints the figures, with the mean, sigma and both ends of each mismatch figure; `BENCH=` picks other benches, `SAMPLES=` the number of seeds (0 for none), `SEED=` one mismatch sample of every bench, `VIEW=extracted` every leaf as extracted |
| `make unit` | the Tcl unit tests of the project's own measurement code |
| `make signoff` | `make extracted`, then `signoff run` on `signoff/ldo.toml` and on `signoff/core.toml` |
| `make test` | netlists, layout, unit tests, sign-off of every configuration and the pending list, as CI runs it |
| `make drawn` | draws each drawn leaf with its own script `layout/CELL.tcl` in Magic into `build/layout/` |
| `make extracted` | `make drawn`, then `signoff extract signoff/core.toml`, which writes the leaves' netlists into `build/extracted/`, and `scripts/fingers.tcl`, which joins each transistor's parallel fingers into `build/fingers/` for `signoff/ldo.toml` and `make sim VIEW=extracted` |
| `make layout` | `make extracted`, `signoff run signoff/core.toml` (DRC, LVS, extraction and the block rows), then `signoff run signoff/ldo.toml` on the whole regulator with every leaf extracted |
| `make compare` | runs the fast step at the four locked corners on the design and on three copies of ldo_ea without the positive-feedback devices, one with the fixed tail as drawn and two with it scaled until ldo_ea draws the design's supply current (the design's cross-coupled pair, and the pair at k = 0.5), runs stb on each copy, and writes `build/compare/table.rst` with the copy that the advantage is judged against at each corner |
| `make crossings` | runs each block bench at the crossings of the specification's ranges, in both ranges where the bench reads `rng`, and writes `build/crossings/table.rst`; not part of CI |
| `make model CORNER=ss_hot` | fits the behavioural model at a locked corner (tt, ss_cold, ss_hot or ff_cold) from block simulations with the drawn leaves extracted, runs its fast step beside the transistors' and a readout of 1,000 column-load pulses on the model alone, and writes `build/model/CORNER/` (`figures.txt`, `step_model.csv`, `step_transistors.csv`, `readout.csv`) |
| `make outside` | runs the cases outside the specification at tt with the drawn leaves extracted (ibias absent, vref at 0 V, vref before vin, range floating, and the normal start-up) and writes `doc/outside.csv`; not part of CI |
| `make datasheet` | after `make test`: reads the last reports of both sign-off configurations, runs `make model CORNER=tt`, the plot testbenches with the drawn leaves extracted and `make compare`'s corners, two ngspice runs at a time, and writes `doc/datasheet.rst` with its plots; it reads `doc/outside.csv` from `make outside`, and `.ci/run` checks that it leaves `doc/` unchanged |

`CORNER` is the process (tt, ss, ff, sf, fs). Its passives follow the locked corners (ss high, ff low) unless `PASSIVES=` is given to `scripts/sim.tcl`.

## Layout

Every leaf is drawn in Magic by its own script, `layout/CELL.tcl`, which shares the geometry helpers of `layout/geometry.tcl`, draws its devices with the PDK's own generators and flattens the leaf into `build/layout/CELL.mag`. `doc/leaves_layout.png` shows the five leaves side by side at one scale, and `doc/CELL_layout.png` each one alone. No top cell joins them yet, so the wiring between the blocks is still the estimate of `spice/ldo_loop.spice` (40 fF on pg, 15 fF on ibn, vref and fb, 60 fF on vout and 0.15 Ohm on each rail). Each leaf's own wiring is extracted, and the estimates that the schematics of ldo_pass, ldo_divider and ldo_bias carried before they were drawn are gone.

ldo_pass sets its 16 segments (4.5 um fingers, L = 0.15 um) in one row. At this length the generator contacts the gates alternately above and below, so pg has a 1 um metal1 bus on each side of the row, joined at both ends. Every drain strip climbs to the vout rail above and every source strip drops to the vin rail below, each through via1 along its whole length, and each rail is 2.2 um of metal2 and metal3, which carries 21 mA at 85 C by the kit's current-density limits against the 12 mA of dropout. The n-tap ring on vin and the p-tap ring on gnd lie under the rails. vin and vout are labelled at the middle of their rails, where a top cell must feed them (design notes, Pass rails fed at one end).

ldo_divider interleaves the 32 units of its two strings A B B A in one row of res_high_po strips inside its guard ring on gnd, with a dummy at each end shorted to the ring, so that both strings have the row's centroid. The series joins alternate between the ends of the strips, in metal1 between neighbours and in metal2 over two strips of the other string. Cff stands right of the row beside fb, its top plate on fb through metal4 and its bottom plate on vout through metal3.

ldo_bias has its pfet mirror in one row at the top, R R O O F F F O O R R (m_ref, m_out, m_fast) between the cascode bias diode and the soft-start source, so that the three mirrors share one centroid, and the cascodes stand below it in the same order. Five rows of nfet units below hold the 30 preload fingers point-symmetric about m_in, which stands at the centre of the middle row between m_sink_ref and m_sink_cas. The ramp capacitor takes a column at the right end, and the range inverter and the switches stand above it, away from the mirrors.

In ldo_ea the pfets share one n-well row on vin at the top, with their gates contacted upward and their drains downward. The loads and the output mirrors are interdigitated in 2.5 um fingers (load_a and load_b in one ABBA row, push and pull_copy in another), and the cross-coupled pair stands beside the loads in 1 um fingers. The four sense copies (W = 1.25 um, L = 1.5 um) are two alike islands side by side in the loads' orientation, each with one finger on side_a and one on side_b: m_side_a_copy with m_pull_sense_copy, and m_push_sense_copy with m_side_b_copy. The clamp mirror and the clamp source sit at the left end of the row. The input pair is one row of W = 20 um fingers in the order A A B B B B A A with a dummy finger at each end and its common source on tail.

Right of the pair the nfets stand in one row with their gate pads in line. Each threshold is placed beside the side diode that it mirrors (m_side_a_diode with m_pull_threshold, m_push_threshold with m_side_b_diode), the two sensing diodes are placed inside them, and the two clamp followers, each a single finger, take the middle with the follower replica between them. The drain of each sensing copy drops straight onto the source of its clamp follower, and each threshold reaches that source in metal1 over the short sensing diode, which keeps pull_sense and push_sense short and apart (2.7 and 2.6 fF of wiring). The pull mirror is placed under the output pfets, with pg straight down to m_pull. 1.4 um below this row the two added tails and the clamp replica share one row of 2 um fingers of L = 0.15 um in the same orientation, the replica between the tails, with the links straight onto their gate bars. The PDK's generator alternates the gate contacts of these fingers between top and bottom, so each island joins its gates in both pad rows, takes its sources and drains onto metal2 rails through small vias, and sends its source straight down to a limit contact of the same net. The two limits are one island of sixteen 11 um fingers in the order A B B A A B B A, and the clamp sink stands on the same ibn bar to their left, above the ibn diode. The fixed tail and the ibn diode are interdigitated in two rows of 1 um fingers whose contacts face each other, with gnd dummies at the ends. clamp_ref and clamp_bias run in metal3 over the rest. The gnd track runs between side_b and side_a in the channel, and the side_a and side_b gate tracks are 2 um apart, because coupling between the two sides slows the loops. The three loop links are metal1 resistors (rm1), which extract as res_generic_m1 between their labelled nets. Every port and every net that a bench probes is labelled, including clamp_bias, clamp_gate, clamp_ref and side_b_copy.

In ldo_miller, Cd and the Rz strips share the left column and the two Cc units stand in a row to the right. Every MIM unit has its bottom plate on vout, so one metal3 sheet joins them, and the Cc top plates are joined in metal4 above the row. Rz is four straight res_high_po strips of 1.41 by 18.3 um inside one guard ring, joined in series in metal1, and the guard ring carries gnd. The ports (pg, vout, gnd) and the inner nets (cc_plate, rz_tap_1 to rz_tap_3) are labelled in the cell.

`signoff/core.toml` is the configuration of kind `analog` for the drawn leaves. It runs DRC (Magic and KLayout), LVS against the xschem netlists and extraction of capacitance, holds one or more rows on each leaf alone from its block bench, and plants `tests/faults/miller_rz_open_via.patch`, which LVS catches. `signoff/ldo.toml` gives every leaf its `layout` key and simulates Magic's extraction of each, with each transistor's parallel fingers joined into one instance with m and mult by `scripts/fingers.tcl` (`make extracted`). LVS matches the joined netlists against the schematics, and joining halves the run time of a transient bench (design notes, Extracted pass device triples the transient run).

From `signoff run signoff/core.toml` (extracted, capacitance only):

| Leaf | Size (um) | Area (um2) | DRC, Magic and KLayout | LVS | Wiring (fF) | Block row, four corners |
|---|---|---|---|---|---|---|
| ldo_pass | 127.5 by 10.2 | 1303 | no violation | 16 devices and 4 ports match | 677 | dropout current 30.9 mA at ss_cold, at least 12 |
| ldo_divider | 90.3 by 52.2 | 4712 | no violation | 33 devices and 3 ports match | 127 | ratio 0.5000, within 0.0007 of one half |
| ldo_bias | 138.2 by 27.3 | 3771 | no violation | 20 devices and 6 ports match | 432 | ibn 1.63 to 1.96 uA, preload 32.5 to 33.6 uA (fast), under 0.1 uA (slow) |
| ldo_ea | 52.3 by 46.6 | 2439 | no violation | 36 devices and 6 ports match | 237 | pair V_DS at balance 0.76 V at worst |
| ldo_miller | 87.4 by 55.4 | 4838 | no violation | 7 devices and 3 ports match | 244 | direct capacitor 1.39 to 1.74 pF |
| total | | 17063 | | | | 57% of the 30000 um2 budget |

With every leaf extracted, the fast step at ss_hot undershoots 171.4 mV and overshoots 123.5 mV (`signoff run signoff/ldo.toml`), against 168.6 and 122.6 mV when only ldo_ea and ldo_miller were extracted and the other leaves were schematics with their wire estimates. The pass row's extraction holds no wire resistance. One extraction with resistance, on a scratch copy, gave 26.3 mA at the same point with the rails fed at their middles.

The pictures are made with `klayout -zz -r layout/picture.py -rd gds=build/extracted/CELL.gds -rd png=doc/CELL_layout.png` for each leaf and `klayout -zz -r layout/leaves.py -rd folder=build/extracted -rd cells="ldo_miller ldo_ea ldo_pass ldo_divider ldo_bias" -rd png=doc/leaves_layout.png`, after `make extracted`. `make datasheet` draws them all this way.

## Required tools

ngspice, xschem, Magic, Verilator 5, Tcl with tcltest, GNU make, the SKY130A PDK under `$PDK_ROOT`, and `signoff`. `signoff run signoff/ldo.toml` judges the design against the locked limits in `signoff/ldo.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`. `.ci/run` installs the Debian packages it needs, runs `make test`, then `make datasheet`, and fails if that changes `doc/`. On a clean clone with an empty HOME it took 22.5 minutes on 8 cores with every leaf drawn.

