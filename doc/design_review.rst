Design review
=============

The plan was reviewed twice before design work, by readers who had only the requirements and
the plan and who worked concrete cases through it. The table keeps each fault that held, its
severity, the fix or the reason for none, and the test or run that covers it with today's
result. Results are from ``signoff run signoff/ldo.toml`` on the schematic netlists, whose
figures the README lists.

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
     - block_ea at ss_cold: pair V_DS 0.86 V at balance, load V_SG 0.68 V at the peak.
       fast_undershoot and fast_overshoot met at ss_cold.
   * - DR-2
     - high
     - Loop-break ports on the drawn amplifier would leave gates floating in LVS and rest the
       extracted rows on ideal joins.
     - ldo_ea has only its six ports. Each positive-feedback loop closes through one
       res_generic_m1 link, which the pfloop bench swaps for a probe in a copy.
     - pfloop rows met on the schematic. LVS of the core is pending with the layout.
   * - DR-3
     - high
     - Start-up counted from vin = 1.70 V is negative, and at ss the pin may never reach 1.70 V.
     - t_start runs from the start of the ramp to the last entry into 1.400 V +-35 mV. A second
       case brings vref and ibias 20 us late.
     - startup met at every corner (10.8 us worst). startup_late_bias met (26.8 us worst).
   * - DR-4
     - high
     - A 3.5 MHz crossing against a 1.4 MHz output pole, the tails' static current uncounted, and
       a 3.75 times ibn step between ranges.
     - The fast range sinks a 30 uA preload at vout. ibn changes by 1.75 between ranges. The
       phase margin is measured at 0.05 mA in both ranges rather than bounded by estimate.
     - phase_margin met (53.2 deg worst, tt fast). iq_slow 14.3 uA and iq_fast 47.0 uA met.
   * - DR-5
     - high
     - Rz in series with Cc delays the Miller coupling by 8 to 32 ns during the fast step.
     - A direct Cd of 1.5 pF from pg to vout carries the first nanoseconds. The tails must give
       100 uA at pg within 20 ns at ss_hot.
     - fast_undershoot met (230.9 mV worst, ss_hot). The tails' 20 ns figure is unmet (0.5 uA)
       and pending, see the second review's first case.
   * - DR-6
     - medium
     - A peak from 1/(1 - M) with M near 0.97 either latches or halves under mismatch.
     - M/(1 + k) at balance at most 0.75. The static tail current is counted in the budgets.
     - pfloop: balance gains 0.48 to 0.56, 0.60 at worst over 30 samples, off-balance 0.89 to
       0.96. iq_after_burst met (no current left 5 us after the burst).
   * - DR-7
     - high
     - A pass device sized at ss_hot carries only 4 to 6 mA at ss_cold and 1.70 V.
     - Sized at ss_cold, the weaker corner, for 12 mA at V_SD = 0.25 V with pg at 0.35 V.
     - block_pass: 38.6 mA at tt, margin at ss_cold. vout_low and line_regulation met at ss_cold.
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
     - vout_mismatch met, sigma 2.4 mV. vout_total_error goal 12.3 mV of 35 mV.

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
     - tail_push_fast, tail_pull_fast, tail_push_slow and tail_pull_slow at ss_hot: unmet,
       pending.
   * - R2-2
     - high
     - Output voltage, phase margin and loop gains bind on extracted transistors, yet only the
       schematic is judged.
     - The core is not drawn yet. When it is, a configuration of kind analog runs dc, stb and
       pfloop on the whole regulator with the extracted core at every corner.
     - Pending with the layout.
   * - R2-3
     - high
     - Load release is never run on slow silicon at 1.95 V, where overshoot is worst.
     - Project rows run step_fast and step_slow at 1.95 V at ss_cold and ss_hot.
     - fast_overshoot_high_supply met (239.4 mV, ss_hot). The three other rows met.
