Design review
=============

The plan was reviewed twice before design work, by readers who had only the requirements and
the plan and who worked concrete cases through it. The first cut was then reviewed on copies of
its netlists, and the changes that followed were reviewed again. The tables keep each fault that
held, its severity, the fix or the reason for none, and the test or run that covers it with
its result. Each table keeps the results of the run that closed its review, from ``signoff run
signoff/ldo.toml`` unless a row names another run. The rows of the first review and the two
tables for the drawn leaves give the results of today's sources, with every leaf extracted,
whose figures the README and the datasheet list.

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
     - ea_pair_headroom in signoff/core.toml: pair V_DS at balance 0.76 V at worst (ss_cold,
       extracted). Load V_SG 0.99 V at the peak at ss_cold (make crossings, schematic).
       fast_undershoot and fast_overshoot met at ss_cold.
   * - DR-2
     - high
     - Loop-break ports on the drawn amplifier would leave gates floating in LVS and rest the
       extracted rows on ideal joins.
     - ldo_ea has only its six ports. Each positive-feedback loop closes through one
       res_generic_m1 link, which the pfloop bench swaps for a probe in a copy.
     - pfloop rows met on the extracted core. LVS of ldo_ea matches 36 devices and 6 ports,
       the three links among them.
   * - DR-3
     - high
     - Start-up counted from vin = 1.70 V is negative, and at ss the pin may never reach 1.70 V.
     - t_start runs from the start of the ramp to the last entry into 1.400 V +-35 mV. A second
       case brings vref and ibias 20 us late.
     - startup met at every corner (9.4 us worst). startup_late_bias met (26.2 us worst).
   * - DR-4
     - high
     - A 3.5 MHz crossing against a 1.4 MHz output pole, the tails' static current uncounted, and
       a 3.75 times ibn step between ranges.
     - The fast range sinks a 30 uA preload at vout. ibn changes by no more than 1.75 between
       ranges, and by a sixth since the slow range's ibn was raised (DL-1). The phase margin is
       measured at 0.05 mA in both ranges rather than bounded by estimate.
     - phase_margin met (59.1 deg worst, tt slow). iq_slow 21.1 uA and iq_fast 51.1 uA met.
   * - DR-5
     - high
     - Rz in series with Cc delays the Miller coupling by 8 to 32 ns during the fast step.
     - A direct Cd of 1.5 pF from pg to vout carries the first nanoseconds. The tails must give
       100 uA at pg within 20 ns at ss_hot.
     - fast_undershoot met (171.1 mV worst, ss_hot). The tails' 20 ns figure is unmet (3.4 uA)
       and pending, see the second review's first case. The tails' V_DS floor at the peak is the
       row tail_headroom_peak, met except at ss_cold in both ranges (0.105 V against 0.15 V in
       the fast range), unmet and pending after five attempts (design notes).
   * - DR-6
     - medium
     - A peak from 1/(1 - M) with M near 0.97 either latches or halves under mismatch.
     - M/(1 + k) at balance at most 0.75. The static tail current is counted in the budgets.
     - Superseded by the redesign (first-cut review, FC-1): the added tails rest at a fraction of a
       microampere, and pfloop's balance gains read at most 0.035, 0.162 over 30 samples. iq_after_burst met
       (no current left 5 us after the burst).
   * - DR-7
     - high
     - A pass device sized at ss_hot carries only 4 to 6 mA at ss_cold and 1.70 V.
     - Sized at ss_cold, the weaker corner, for 12 mA at V_SD = 0.25 V with pg at 0.35 V.
     - block_pass: 38.6 mA at tt and 29.5 mA at ss_cold (make crossings). vout_low met at
       ss_cold, line_regulation met (3.42 mV worst).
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
     - Rebalanced by CR-4. vout_mismatch met, sigma 7.0 mV. vout_total_error goal 27.3 mV of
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
     - tail_push_fast and tail_pull_fast at ss_hot: 3.83 and 3.41 uA, unmet and pending after
       four recorded attempts. tail_push_slow and tail_pull_slow met (17.7 and 16.9 uA).
   * - R2-2
     - high
     - Output voltage, phase margin and loop gains bind on extracted transistors, yet only the
       schematic is judged.
     - ldo_ea and ldo_miller are drawn in Magic. signoff/core.toml runs their DRC, LVS and
       extraction, and signoff/ldo.toml simulates every row with both extracted.
     - Every locked row met at every corner with the extracted core, model_agreement included
       (3.9% worst, ff_cold). vout 1.3938 to 1.4066 V, phase margin 83.2 deg, loop gains at most
       0.065.
   * - R2-3
     - high
     - Load release is never run on slow silicon at 1.95 V, where overshoot is worst.
     - Project rows run step_fast and step_slow at 1.95 V at ss_cold and ss_hot.
     - fast_overshoot_high_supply met (111.5 mV, ss_hot). The three other rows met.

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
     - Superseded by TR-1 for the sensing. ``make compare`` (schematic): at equal supply
       current the design undershoots 4.6 to 14.8% less and overshoots 24.4 to 52.6% less than
       the plain amplifier. On the extracted core the undershoot advantage is 3.1 to 10.9%, so
       advantage_undershoot is pending. tail_push_fast and tail_pull_fast stay unmet (3.83 and
       3.41 uA), pending.
   * - FC-2
     - high
     - The fast overshoot went over 250 mV in 2 of 14 mismatch samples at ss_hot and 1.95 V
       (251.7 and 253.1 mV), while the mismatch rows ran only at tt.
     - The redesign, and rows over 30 samples at ss_hot at 1.70 V and 1.95 V.
     - fast_undershoot_mismatch_ss_hot 175.3 mV and fast_overshoot_mismatch_ss_hot 172.6 mV at
       worst, met.
   * - FC-3
     - medium
     - Every leaf schematic was a grid of devices with a label on each pin and no wire, so the
       loops were visible only in the device lists.
     - ldo_ea and ldo_miller are drawn in xschem with wires and the reason beside each device
       (``doc/ldo_ea.png``, ``doc/ldo_miller.png``). Their device lists are gone.
     - LVS in signoff/core.toml against the drawn schematics: 36 devices and 6 ports (ldo_ea),
       9 devices and 3 ports (ldo_miller), match.
   * - FC-4
     - low
     - stb printed a gain margin of 120 dB where the phase never crosses -180 deg, from an empty
       maximum.
     - stb compares the real part of the frequency, interpolates the loop gain at each crossing
       of -180 deg, and prints the lowest phase above unity gain under its own name where the
       phase does not cross.
     - Unit tests on known loops (three poles, two poles and a zero) in ``tests/all.tcl``, which
       pass in every CI run.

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
     - idle_tail_ratio and idle_tail_ratio_mismatch: at most 1.05 at the corners and 1.32 over
       the 30 samples, met.
   * - CR-2
     - high
     - Linear sensing raises the loop gain by at most 1 + k from balance, so the off-balance
       gain stays near 1.1 to 1.3 while 100 uA within 20 ns at ss_hot needs about 1.4.
     - Expansive sensing: each sensing diode conducts only above 1.5 times the other side's
       current. pfloop reads each tail loop at 50 and 150 mV as well as at balance.
     - pfloop prints 0.14 to 0.84 at 50 and 150 mV over the corners and samples, because a held
       error puts the loop on its limit (design notes). The block bench shows the regeneration
       (28 to 31 uA peak at ss_hot, schematic), but not within 20 ns: tail_push_fast and
       tail_pull_fast unmet, pending.
   * - CR-3
     - high
     - A limit cycle can coexist with a stable balance, a transient without noise never starts
       one, and a decaying tail's charge can carry vout past the other threshold.
     - ripple_mv over the last 2 us of each settled window after the step edges, start-up, the
       late start-up and the burst, at most 1 mV at every corner.
     - The five ripple rows met, 0.0032 mV at worst (fast step, ss_hot).
   * - CR-4
     - medium
     - The area rule took its factor from the stretch row, which bounds sigma only with no
       systematic error, and left little reserve against the 10 mV mismatch line.
     - The budget was rebalanced to 10 mV systematic, 17 mV at 3 sigma (sigma 5.7 mV) and 8 mV
       reserve. The loads' gate area was cut twelvefold, within that line.
     - vout_sigma 6.9 mV, above the budget's 5.7 mV line (stretch row 11.7 mV), since the
       redesigned amplifier's lower gain refers its mirrors' mismatch to the input more
       strongly (design notes). vout_mismatch met, vout_total_error goal 27.4 mV of 35 mV. The
       fast step over 30 samples at ss_hot met.
   * - CR-5
     - medium
     - The comparison's plain copies kept the sense copies, sensing diodes and links, which
       favours the tails in the very comparison meant to judge them.
     - ``make compare`` removes every element with a terminal on a loop-only net (23 elements
       of the schematic) and scales the fixed tail at each corner until ldo_ea draws the
       design's supply current from vin.
     - ``make compare`` at the four corners (schematic), recorded in the README: the tail is
       scaled 1.21 to 1.26 times, from 11.3 to 11.6 uA to the design's 14.6 to 15.1 uA. The
       rows advantage_undershoot (missed, 3.1 to 10.9% on the extracted core) and
       advantage_overshoot (met, 26.0 to 44.8%) hold the comparison at every corner.

Review of the drawn core
------------------------

The drawn core met every locked row, and it was then reviewed against a plain amplifier of equal
supply current rather than equal tail current. The review ran ``scripts/sim.tcl`` on copies of
the schematic netlists at ss_hot in the fast range. Each of its rows was run once on that design
(the sources before the sensing redesign) with the drawn leaves extracted, and the result is
given as "before".

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by, today
   * - DC-1
     - high
     - At equal supply current the undershoot is no better: the three half-size sense copies
       drew 3.6 of the amplifier's 14.4 uA, and with that current in its fixed tail the plain
       copy undershot 165.3 against 164.3 mV at ss_hot. ``make compare`` scaled the tail only to
       the idle tail current.
     - ``make compare`` and the ``compare`` bench scale the plain copy's fixed tail until ldo_ea
       draws the design's supply current. The sensing was redesigned (TR-1): sense copies of a
       sixth of a side, clamps at 1.5 to 1 thresholds, shorter added tails.
     - advantage_undershoot and advantage_overshoot at every corner, extracted. Before: -3.3%
       and 33.4% at ss_hot. Today: undershoot 3.1 to 10.9%, missed and pending; overshoot 26.0
       to 44.8%, met. ``make compare`` (schematic): 4.6 to 14.8% and 24.4 to 52.6%.
   * - DC-2
     - high
     - The pull tail carries under 0.1 uA until 24 ns after the edge and reaches 1 uA after most
       of the dip, because the 3:1 threshold, the starved sensing node and the series limit act
       together.
     - Each sensing node is clamped about 0.1 V below its tail's 1 uA gate voltage from a
       replica biased from ibn, the threshold is 1.5 to 1, the added tails are 0.15 um long and
       the limits 88 um wide.
     - tail_lag_fast and its mismatch row. Before: 19.9 ns (pull) and 23.9 ns (push). Today:
       15.4 to 20.6 ns at the corners and up to 22.9 ns over the ss_hot samples, missed and
       pending. Fast step at ss_hot 168.6 / 122.6 mV against 173.6 / 126.8 mV before.
   * - DC-3
     - medium
     - The tails fire again after the ramp, and vout rings between firings that no row sees,
       since the ripple rows read only the last 2 us.
     - late_firings in step_fast and step_slow, held to zero. The cross-coupled load went to
       k = 0.2 and the push sensing diode is a tenth wider than the pull side's, which damps the
       bursts that followed the ramp.
     - late_firings_fast and late_firings_slow. Before: 1 at ss_hot in the fast range (1 to 2
       over the ss_hot samples), 0 in the slow range. Today: 0 at every corner in both ranges,
       met.
   * - DC-4
     - medium
     - The model overshoots 145.7 mV at tt against the transistors' 104.0 mV, and no row holds
       the overshoot.
     - The model's amplifier is its class-A stage and two added tails with a threshold, a
       regeneration and a fall, each fitted from ldo_ea alone. A project row holds the overshoot
       to 20%.
     - model_overshoot_agreement at every corner. Before: 40.1% at tt and 37.2% at ss_hot.
       Today: 2.6 to 12.0%, met. model_agreement 2.6 to 3.9%.

Review of the changes after the drawn core
------------------------------------------

Tail rule 5, the equal-supply comparison and the model's overshoot row were read by one
reviewer who had only the requirements, the plan and the measured figures.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by, today
   * - TR-1
     - high
     - A standing current that cancels the whole subtraction would rest the node near
       conduction but turn the sensing linear, shrink the dead band to about 3 mV at fb and
       leave a rest current that is a small difference of two mismatched mirror currents.
     - The threshold stays, and each node is clamped by a follower whose gate comes from a
       replica of the added tail under a replica of the follower, biased from ibn. The clamp's
       current counts in the supply given to the plain copy.
     - sensing_rest_below_pull and _push at every corner and both ranges: 0.069 to 0.132 V,
       met. Over 30 samples at tt: 0.051 to 0.149 V, met. Before: 0.45 to 0.48 V. Onsets 11.6
       to 17.3 mV of fb. The planted fault ea_threshold_one_to_one is caught by
       sensing_rest_below_pull.
   * - TR-2
     - medium
     - A tail conducting at balance has a loop gain near -4/3, which the magnitude bound would
       read as a failure, and rule 1's formula would stop predicting the idle tail.
     - The sensing diode rests below conduction, and idle_tail_ratio is read from the
       operating-point currents of the three tail devices.
     - pull_loop_gain at most 0.035 and push_loop_gain at most 0.025 at the corners, 0.092 and
       0.32 over 30 samples. idle_tail_ratio at most 1.05, and 1.32 over the samples. All met.
   * - TR-3
     - medium
     - "Fires once per edge" fails a design that tracks the ramp in two bursts, and rule 5's
       10 ns had no row. A 50 mV step in block_ea cannot stand in for an edge that moves fb by
       4 mV/ns.
     - step_fast and step_slow count firings of either tail that start after the ramp ends,
       through half that tail's peak and at least 1 uA, and step_fast prints the lag from fb
       passing a tail's static threshold to 1 uA.
     - late_firings_fast and late_firings_slow met (0). tail_lag_fast 20.6 ns and
       tail_lag_fast_mismatch_ss_hot 22.9 ns, missed and pending.
   * - TR-4
     - medium
     - Switching to the fast range at 0.05 mA adds the 30 uA preload within 10 ns, and fb dips
       past the pull threshold where a decaying tail moves vout furthest.
     - func switches range both ways at 0.05 mA and prints ripple and firings after each.
       The preload switch's gate in ldo_bias ramps, so the preload comes on and goes off over
       some 100 ns.
     - ripple_range_change and firings_range_change at every corner: at most 0.000015 mV and 0
       firings, met. Before: also met (3.5e-6 mV and 0), since the 3:1 threshold then sat past
       the dip. Without the ramp the 1.25 to 1 candidate fired at every corner (design notes).
   * - TR-5
     - low
     - A drawn ldo_pass of sixteen segments needs a p-tap ring, but its ports are vin, pg and
       vout only.
     - ldo_pass gets a gnd port for a p-tap ring on gnd and an n-tap ring on vin.
     - ``signoff run signoff/core.toml`` with every leaf drawn: ldo_pass, with its gnd port in
       the schematic, the symbol and ldo_loop, is DRC clean in Magic and KLayout and its 16
       devices and 4 ports match in LVS. The n-tap ring sits on vin and the p-tap ring on gnd,
       and the extraction puts 1.2 fF from pg and 18.8 fF from vout on gnd. Met.
   * - TR-6
     - low
     - The list of project rows named the ss_hot mismatch run without its two supplies.
     - Both supplies are named.
     - fast_undershoot_mismatch_ss_hot 175.3 mV and fast_overshoot_mismatch_ss_hot 172.6 mV
       over 30 samples at 1.70 and 1.95 V, met.

Review of the drawn leaves
--------------------------

With every leaf drawn, the regulator met every binding row, and it was then reviewed on copies
of its netlists, with ldo_ea and ldo_miller from their schematic netlists unless a row names
another view. The first five findings below come from that review. The changes that followed
(supply rejection, the column burst and the top cell) were read by one reviewer who had only
the requirements, the plan and the measured figures, and the PS rows are that reader's.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by, today
   * - DL-1
     - high
     - Supply rejection at 100 kHz on the extracted core was 13.8 dB at ss_hot in the slow
       range, 15.9 dB at tt in the slow range and 19.7 dB at tt in the fast range, against
       20 dB, while the loop kept at least 83 deg of phase margin. A copy with Cc halved gave
       18.2 dB at ss_hot in the slow range, so Cc alone falls short there.
     - Cc is two MIM units (2.8 pF) instead of four, and the slow range's ibn is 1.5 times
       larger (1.65 uA), with the fast range's ibn as before. A project row holds the phase
       margin to 55 deg and another holds pg's share of a vout swing to 0.7.
     - psrr_100k at every corner in both ranges: 20.7 dB (ss_hot, slow) to 25.7 dB, met.
       Before: 13.8 dB. phase_margin_reserve 59.1 deg at worst (tt, slow), met, against 83 deg
       before. miller_alpha 0.720 (ff_cold, fast) to 0.796, met. iq_slow 21.1 uA, met. The
       fast step at ss_hot is 171.1 / 117.4 mV, and output_noise 119.8 uV.
   * - DL-2
     - high
     - The fast range's step from its own minimum of 0.05 mA to 10 mA and back fell 280.6 /
       124.9 mV at ss_hot (schematic), and no row held it.
     - step_burst runs that step with 100 ns edges and prints undershoot, overshoot, tail lag
       and late firings, held by four stretch rows at every corner. One attempt at making the
       pull tail fire within its lag is recorded in the design notes and was not kept.
     - step_burst at every corner: undershoot 310.0 mV at ss_hot and 258.5 mV at tt, missed, and
       213.0 to 213.3 mV at ff_cold and ss_cold. Overshoot 141.0 mV at worst, met. One late
       firing at every corner and a lag of 14.5 to 19.5 ns, missed. Stretch rows, printed and
       gating nothing.
   * - DL-3
     - medium
     - Two devices that the plain amplifier shares changed for the loops' sake (the
       cross-coupled pair to k = 0.2 and the pull mirror to 4 by 1 um), so the equal-supply
       plain copy became 16 mV slower at ss_hot and made most of the undershoot advantage.
     - The compare bench also runs the equal-supply copy with the pair at k = 0.5, probes the
       phase margin of every plain copy from 0.05 mA to full load, and judges the advantage
       rows against the faster copy that keeps 45 deg.
     - compare bench at every corner, extracted leaves: the k = 0.5 copy undershoots less than
       the k = 0.2 copy at every corner and is judged against. advantage_undershoot -8.3%
       (ff_cold) to 2.4% (ss_hot) and advantage_overshoot 17.4% (ff_cold) to 39.0%, both missed
       and pending after three and one recorded attempts (design notes, Advantage lost to the
       plain copy at k = 0.5).
   * - DL-4
     - medium
     - The planted fault ea_cross_short_length was removed once k = 0.2 stopped it from moving
       load_loop_gain past its limit.
     - It is back beside ea_threshold_one_to_one, and as no row catches it, it stands in
       signoff/pending as a listed miss with the figure that it moves. The design was not
       weakened so that it is caught.
     - faults of ``signoff run signoff/ldo.toml``: ea_cross_short_length raises load_loop_gain
       from 0.058 to 0.56 (ff_cold, slow), not caught, listed miss in signoff/pending.
       ea_threshold_one_to_one caught by sensing_rest_below_pull, divider_short_string by
       vout_high.
   * - DL-5
     - medium
     - At ss_hot the pull tail carries 1 uA some 20 ns after fb passes its threshold and
       56 uA only at the dip's bottom. The extracted wiring took the lag from 12.7 ns
       (schematic) to 20.6 ns and the undershoot advantage from 13.8 to 9.3%.
     - The sensing nodes, their links and the clamp followers are redrawn beside the added
       tails' gates, which takes pull_sense from 4.1 to 2.7 fF and push_sense from 4.9 to
       2.6 fF of wiring. A probe with all 13 fF of sensing and gate wiring deleted gave
       13.9 / 18.3 ns, so the rest of the lag lies in the side nodes and the sense copies.
     - tail_lag_fast 19.8 ns at ss_hot against 20.5 ns before, and
       tail_lag_fast_mismatch_ss_hot 22.3 ns, missed and pending. The undershoot advantage at
       ss_hot against the k = 0.2 copy moved from 9.0 to 9.5% with the old Cc (compare bench,
       extracted leaves), and is 8.2% with today's loop.
   * - PS-1
     - high
     - The probe's 4.4 dB is exactly the change in Cc + Cd, so 20 dB asks for Cc + Cd near
       3.4 pF or gm_eff doubled. A Cc of 1.9 pF would take alpha to about 0.6, and doubling the
       slow range's ibn would take iq_slow to 26 to 28 uA.
     - Cc no lower than the floor at which alpha, measured at the extracted pass gate, stays
       above 0.7, and the slow range's ibn 1.5 to 1.7 times. The psrr bench prints alpha as
       miller_alpha, and two units keep it at 0.72 or more, which put the floor below the 3.5
       to 4.3 pF estimated from capacitances.
     - psrr_100k 20.7 to 25.7 dB at every corner in both ranges, met. miller_alpha at least
       0.720, phase_margin_reserve at least 59.1 deg, iq_slow 21.1 uA, all met. fast_undershoot
       and fast_overshoot, the ripple rows, late_firings_fast and late_firings_slow and the range
       changes at 0.05 mA met at every corner.
   * - PS-2
     - high
     - At 0.05 mA in the fast range the pass device idles near 84 uA, and the step to 10 mA
       adds about 80 mV of weak-inversion gate swing that the Miller coupling carries alone.
       The preload's headroom buys only about 17 mV.
     - The pull tail must fire on this edge within its lag and move pg by the 80 mV. The
       column burst is a stretch row at every corner until a design meets 250 mV, and the lag
       and late-firing counts apply to its edges.
     - step_burst at every corner, as in DL-2: the undershoot is missed at ss_hot and tt, and the
       late-firing and lag rows at every corner. The attempt at the pull tail is in the design
       notes (Column burst from idle, first attempt).
   * - PS-3
     - high
     - The top cell's LVS would fail on every run if its reference were ldo_loop with its
       estimated wire capacitors.
     - The top configuration gets its own reference netlist of the five leaves joined by net
       name, and ldo_loop keeps its estimates for the models configuration.
     - Open: the top cell is not drawn yet, and it stands in signoff/pending (macro).
   * - PS-4
     - medium
     - At k = 0.5 and the equal-supply tail the plain copy's gm_eff is about twice the
       design's, so the comparison could name a copy near 38 to 45 deg of phase margin.
     - The compare bench runs stb on every plain copy at its corner in the fast range from
       0.05 mA to full load, prints its phase margin, and names only a copy with 45 deg or more.
     - compare bench at every corner, extracted leaves: the k = 0.2 copy keeps 60.9 to 61.8 deg
       and the k = 0.5 copy 46.5 to 48.2 deg, so both may be judged against, and the faster,
       k = 0.5, is used at every corner.
