Design review
=============

The plan was reviewed twice before design work, by readers who had only the requirements and
the plan and who worked concrete cases through it. The first cut was then reviewed on copies of
its netlists, and the changes that followed were reviewed again. The tables keep each fault that
held, its severity, the fix or the reason for none, and the test or run that covers it with
its result. Results are from ``signoff run signoff/ldo.toml`` with ldo_ea and ldo_miller
extracted from their layout and the other leaves from their schematic netlists, whose figures
the README and the datasheet list, unless a row names another run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by, today
   * - DR-1
     - high
     - At ss_cold and 1.70 V, pfet_01v8 loads leave the lvt pair about 0.1 V of V_DS and cap a
       branch at a few times its static current.
     - Loads, cross-coupled pair and PMOS mirrors are pfet_01v8_lvt of at least 30 um2.
     - ea_pair_headroom in signoff/core.toml: pair V_DS at balance 0.77 V at worst (ss_cold,
       extracted). Load V_SG 0.99 V at the peak at ss_cold (make crossings, schematic).
       fast_undershoot and fast_overshoot met at ss_cold.
   * - DR-2
     - high
     - Loop-break ports on the drawn amplifier would leave gates floating in LVS and rest the
       extracted rows on ideal joins.
     - ldo_ea has only its six ports. Each positive-feedback loop closes through one
       res_generic_m1 link, which the pfloop bench swaps for a probe in a copy.
     - pfloop rows met on the extracted core. LVS of ldo_ea matches 27 devices and 6 ports,
       the three links among them.
   * - DR-3
     - high
     - Start-up counted from vin = 1.70 V is negative, and at ss the pin may never reach 1.70 V.
     - t_start runs from the start of the ramp to the last entry into 1.400 V +-35 mV. A second
       case brings vref and ibias 20 us late.
     - startup met at every corner (10.1 us worst). startup_late_bias met (26.2 us worst).
   * - DR-4
     - high
     - A 3.5 MHz crossing against a 1.4 MHz output pole, the tails' static current uncounted, and
       a 3.75 times ibn step between ranges.
     - The fast range sinks a 30 uA preload at vout. ibn changes by 1.75 between ranges. The
       phase margin is measured at 0.05 mA in both ranges rather than bounded by estimate.
     - phase_margin met (66.0 deg worst, ss_cold fast). iq_slow 16.1 uA and iq_fast 50.5 uA
       met.
   * - DR-5
     - high
     - Rz in series with Cc delays the Miller coupling by 8 to 32 ns during the fast step.
     - A direct Cd of 1.5 pF from pg to vout carries the first nanoseconds. The tails must give
       100 uA at pg within 20 ns at ss_hot.
     - fast_undershoot met (173.6 mV worst, ss_hot). The tails' 20 ns figure is unmet (3.9 uA)
       and pending, see the second review's first case. The tails' V_DS floor at the peak is the
       row tail_headroom_peak, met except at ss_cold in the fast range (0.143 V against 0.15 V),
       unmet and pending after four attempts (design notes).
   * - DR-6
     - medium
     - A peak from 1/(1 - M) with M near 0.97 either latches or halves under mismatch.
     - M/(1 + k) at balance at most 0.75. The static tail current is counted in the budgets.
     - Superseded by the redesign (first-cut review, FC-1): the added tails are off at balance,
       pfloop's balance gains read at most 0.0025, 0.0028 over 30 samples. iq_after_burst met
       (no current left 5 us after the burst).
   * - DR-7
     - high
     - A pass device sized at ss_hot carries only 4 to 6 mA at ss_cold and 1.70 V.
     - Sized at ss_cold, the weaker corner, for 12 mA at V_SD = 0.25 V with pg at 0.35 V.
     - block_pass: 38.6 mA at tt and 29.5 mA at ss_cold (make crossings). vout_low met at
       ss_cold, line_regulation met (2.38 mV worst).
   * - DR-8
     - medium
     - Undershoot read only after the rise and overshoot only after the fall.
     - Both figures are the worst over both edges, against the level before each edge.
     - step_fast and step_slow at every corner, met.
   * - DR-9
     - medium
     - The minimum areas give about 14.7 mV at 3 sigma against 15 mV.
     - 10 mV allotted to 3 sigma and 8 mV to reserve; pair at least 60 um2 a device, divider
       units at least 1 um wide.
     - Rebalanced by CR-4. vout_mismatch met, sigma 5.6 mV. vout_total_error goal 25.0 mV of
       35 mV.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by, today
   * - R2-1
     - high
     - With about 2 uA of fixed tail and M near 1.1, the loop's nodes need 60 to 200 ns to build
       100 uA at pg, not 20 ns.
     - Confirmed by simulation. Tails driven from the difference of the two sides reached
       100 uA in 56 ns but put the closed loop into a limit cycle, so the tails stay on the
       sensing diodes. The tail was raised to ibn, which meets the load-step rows at every corner.
     - tail_push_fast and tail_pull_fast at ss_hot: 3.92 and 4.25 uA, unmet and pending after
       three recorded attempts. tail_push_slow and tail_pull_slow met (13.3 and 13.6 uA).
   * - R2-2
     - high
     - Output voltage, phase margin and loop gains bind on extracted transistors, yet only the
       schematic is judged.
     - ldo_ea and ldo_miller are drawn in Magic. signoff/core.toml runs their DRC, LVS and
       extraction, and signoff/ldo.toml simulates every row with both extracted.
     - Every locked row met at every corner with the extracted core, model_agreement included
       (10.8% worst, ss_cold). vout 1.3989 to 1.4082 V, phase margin 66.0 deg, loop gains at most
       0.22.
   * - R2-3
     - high
     - Load release is never run on slow silicon at 1.95 V, where overshoot is worst.
     - Project rows run step_fast and step_slow at 1.95 V at ss_cold and ss_hot.
     - fast_overshoot_high_supply met (126.5 mV, ss_hot). The three other rows met.

Review of the first cut
-----------------------

The first cut met every locked row on the schematic at the four corners. Its review ran
``scripts/sim.tcl`` on copies of the committed netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by, today
   * - FC-1
     - high
     - At ss_hot the added tails carried 4.1 of the 5.7 uA idle tail, and a plain tail widened
       to the same idle current gave a better fast step at every corner (218 / 228 against
       231 / 233 mV at ss_hot).
     - The amplifier was redesigned by the four tail rules. Each added tail is driven from a
       sensing diode that conducts only above 1.5 times the other side's current, so it carries
       under 0.1 nA at balance, and a series limit ends each burst. The loads were shortened
       from L = 3.5 to 1 um at the same W/L.
     - ``make compare`` (schematic, 2026-12-24): the design beats the plain amplifier of equal
       idle current at every corner, by 16 to 18% on the undershoot and 43 to 55% on the
       overshoot. tail_push_fast and tail_pull_fast stay unmet (3.92 and 4.25 uA), pending. At
       equal supply current the plain amplifier undershoots 0.8 to 8.7% less than the design
       (``make compare``, schematic), so advantage_undershoot is pending.
   * - FC-2
     - high
     - The fast overshoot went over 250 mV in 2 of 14 mismatch samples at ss_hot and 1.95 V
       (251.7 and 253.1 mV), while the mismatch rows ran only at tt.
     - The redesign, and rows over 30 samples at ss_hot at 1.70 V and 1.95 V.
     - fast_undershoot_mismatch_ss_hot 181.3 mV and fast_overshoot_mismatch_ss_hot 130.6 mV at
       worst, met.
   * - FC-3
     - medium
     - Every leaf schematic was a grid of devices with a label on each pin and no wire, so the
       loops were visible only in the device lists.
     - ldo_ea and ldo_miller are drawn in xschem with wires and the reason beside each device
       (``doc/ldo_ea.png``, ``doc/ldo_miller.png``). Their device lists are gone.
     - LVS in signoff/core.toml against the drawn schematics: 27 devices and 6 ports (ldo_ea),
       9 devices and 3 ports (ldo_miller), match.
   * - FC-4
     - low
     - stb printed a gain margin of 120 dB where the phase never crosses -180 deg, from an empty
       maximum.
     - stb compares the real part of the frequency, interpolates the loop gain at each crossing
       of -180 deg, and prints the lowest phase above unity gain under its own name where the
       phase does not cross.
     - Unit tests on known loops (three poles, two poles and a zero) in ``tests/all.tcl``, 64 of
       64 passed in the last CI run.

Review of the changes
---------------------

The changes above were reviewed against the architecture's four tail rules and its rebalanced
error budget before they were built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by, today
   * - CR-1
     - high
     - Both added tails feed one tail node, so the idle tail is I0 / (1 - g_pull - g_push). Two
       loops each read at 0.75 allow seven times the fixed tail, which raises the pair's gm and
       the loop's unity gain and multiplies every sensing-mirror error.
     - The idle tail stays within four times the fixed tail at every corner and over mismatch,
       and pfloop prints the ratio.
     - idle_tail_ratio and idle_tail_ratio_mismatch: 1.00 at every corner and in all 30
       samples, met.
   * - CR-2
     - high
     - Linear sensing raises the loop gain by at most 1 + k from balance, so the off-balance
       gain stays near 1.1 to 1.3 while 100 uA within 20 ns at ss_hot needs about 1.4.
     - Expansive sensing: each sensing diode conducts only above 1.5 times the other side's
       current. pfloop reads each tail loop at 50 and 150 mV as well as at balance.
     - pfloop prints 0.22 to 0.45 at 50 and 150 mV, because a held error puts the loop on its
       series limit (design notes). The block bench shows the regeneration (23 uA peak at
       ss_hot, schematic), but not within 20 ns: tail_push_fast and tail_pull_fast unmet,
       pending.
   * - CR-3
     - high
     - A limit cycle can coexist with a stable balance, a transient without noise never starts
       one, and a decaying tail's charge can carry vout past the other threshold.
     - ripple_mv over the last 2 us of each settled window after the step edges, start-up, the
       late start-up and the burst, at most 1 mV at every corner.
     - The five ripple rows met, 0.0003 mV at worst (fast step, ss_hot).
   * - CR-4
     - medium
     - The area rule took its factor from the stretch row, which bounds sigma only with no
       systematic error, and left little reserve against the 10 mV mismatch line.
     - The budget was rebalanced to 10 mV systematic, 17 mV at 3 sigma (sigma 5.7 mV) and 8 mV
       reserve. The loads' gate area was cut twelvefold, within that line.
     - vout_sigma 5.6 mV against the budget's 5.7 mV (stretch row 11.7 mV), vout_mismatch met,
       vout_total_error goal 25.0 mV of 35 mV. The fast step over 30 samples at ss_hot met.
   * - CR-5
     - medium
     - The comparison's plain copies kept the sense copies, sensing diodes and links, which
       favours the tails in the very comparison meant to judge them.
     - ``make compare`` removes every element with a terminal on a loop-only net (14 devices
       of the schematic) and scales the fixed tail at each corner until ldo_ea draws the
       design's supply current from vin.
     - ``make compare`` at the four corners (schematic), recorded in the README: the tail is
       scaled 1.25 to 1.30 times, from 10.6 to 10.8 uA to the design's 14.0 to 14.5 uA. The
       rows advantage_undershoot (missed, -3.3% at ss_hot on the extracted core) and
       advantage_overshoot (met, 33.4 to 37.1%) hold the comparison at every corner.
