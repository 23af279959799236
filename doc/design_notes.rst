Design notes
============

Each entry is a design failure with its cause and its fix. Figures are from schematic
simulations unless an entry names another run.

Error amplifier
---------------

Positive-feedback tails that never regenerate
   With the added tails driven from a copy of each side's diode current (M = 1.1, k = 0.5,
   tail about 1.9 uA in the fast range), a 50 mV input step gave a push peak of 2.3 uA at tt
   and 2.0 uA at ss_hot, against the 100 uA that the budget asks within 20 ns. A 50 mV step
   steers only about 80% of the tail into one side, so the out-of-balance gain f M stays below
   one and the loop never regenerates. This confirms the second review's first case.

Difference-driven tails in a limit cycle
   Driving each added tail from the difference of the two sides' currents (0.5 of its own side
   less 0.45 of the other, M = 5 out of balance) reached 146 and 119 uA in 56 and 70 ns at ss_hot
   on the block bench. In the closed loop the tails latch whenever the input is out of balance,
   so the amplifier acts as a relay and the regulator oscillated between 1.03 and 1.60 V at
   0.5 mA in the fast range. The amplifier went back to tails driven from the sensing diodes,
   whose out-of-balance gain stays between 0.89 and 0.96, so they boost the tail by 10 to 30
   times without latching.

Load steps 297 mV deep with a quarter-ibn tail
   With the fixed tail at a quarter of ibn the branch current sat near 0.3 uA, the loop crossed
   unity at 0.45 MHz and the pull current during the 100 ns edge stayed near 2 uA. The fast step
   fell 297 mV at tt and 347 mV at ss_hot because pg followed vout only through the Miller
   coupling. The tail was raised to ibn, which puts the loop's unity gain near 2.2 MHz with at
   least 53 degrees of phase margin at every corner and brings the worst fast step to 233 mV.

Side nodes too slow for 20 ns
   Each side node carries about 1.1 pF of PMOS gates, because five devices sit on it at the
   30 um2 floor, and only a few microamperes charge it. The first version with a one-to-one
   output mirror and W/L = 5 loads needed 190 ns to reach 100 uA and put the load's V_SG at
   1.47 V at the peak. Loads of W/L = 20 keep V_SG below 1.35 V, but the 20 ns target stays
   out of reach within the current and area budgets.

Oscillation at balance with a one-to-one sense copy
   With the sense copy at one to one and shorter tails, the cancelling path through the large
   pull-mirror node lagged the direct path, and the high-frequency loop gain approached
   M/(1 + k). A half-size copy and L = 1 NMOS mirrors halved that node.

Tails beaten by a plain tail of the same current
   A review of the first cut found that at ss_hot the added tails carried 4.1 of the 5.7 uA idle
   tail and that a plain tail widened to the same idle current gave a better fast step at every
   corner (218 / 228 mV against 231 / 233 mV at ss_hot). Their out-of-balance gain stayed below
   one, so they only multiplied the idle current and slowed the side nodes. The amplifier was
   redesigned by the four tail rules: each added tail now carries nothing at balance and fires
   only beyond a threshold, and the loads were shortened from L = 3.5 to 1 um at the same W/L,
   which cuts the side-node gate area twelvefold. The output sigma at tt rose from 2.4 to 5.2 mV,
   within the 5.7 mV line of the error budget.

Single-side sensing latches at balance
   A tail driven from its own side less a fixed current has the same incremental gain at any
   current above the threshold. Once a burst has raised the tail current, both sides exceed
   their thresholds at balance and the two loops add to M a / (1 + k), which is above one when
   the out-of-balance gain reaches the 1.4 that regeneration needs. Each threshold is therefore
   a mirror of the other side's current, 1.5 times that side against half of its own. At
   balance both sensing diodes are off whatever the tail current, and the threshold sits at a
   fixed ratio of the two sides' currents, about 15 mV of input at ss_hot.

Threshold lost to channel-length modulation
   With the threshold at 1.5 times the sense copy instead of 3, the push sensing diode conducted
   at balance at ff_cold with 1.95 V. The sense copies work at V_SD of 1.3 to 1.5 V and the loads
   at 0.5 V, so at L = 1 um the copies carried a third more than their ratio, and the measured
   load loop gain rose to 1.03 through the half-open push tail. The threshold sink is now three
   times the sense copy (the threshold at 1.5 times the other side), and every balance loop gain
   reads below 0.002.

Relay limit cycle at 0.05 mA
   Without a limit the added tails regenerated until the tail node ran out of headroom, 60 to
   100 uA at pg. In the slow range at ff_cold with 1.95 V the start-up with the reference and
   bias 20 us late ended in a limit cycle of 120 mV peak to peak at 0.05 mA with a period near
   265 ns. Each pull burst dropped pg by 0.28 V and turned the pass device hard on, so vout rose
   past the push threshold within 25 ns, while after the push burst vout fell at only 0.5 mV/ns.
   Each added tail now has a series limit gated by ibn (W = 15, L = 0.5 um), which caps the peak
   near 16 uA at pg in the fast range and 10.5 uA in the slow range and scales with the range
   (widened to 22 um later, see the slow tails at the ff crossings).
   No cycle appeared after light-load kicks (2 mA, 1 mA and release pulses at 0.05 mA) at the
   four corners, at ff hot, and over 14 mismatch samples at ff_cold. A faster turn-off from a
   fixed sink on each sensing node was tried first and made the ringing worse (123 mV after the
   fast step at ss_hot), because it raised the threshold and the tails fired later and harder.

Slow tails weak at the ff crossings
   ``make crossings`` gave a slow-range push current of 9.73 uA at pg 200 ns after a 50 mV step
   at ff hot with 1.70 V, and 8.99 uA once the loads had two fingers, against the 10 uA that the
   budget sets at ss_hot. The series limits, not the loops, set this plateau, and they pass
   less current at ff with 1.70 V than at ss. The limits were widened from W = 15 to
   22 um, which gives 11.05 uA at ff hot and raises the fast-range peak on the block bench at
   ss_hot from 18 to 23 uA. Two rows hold the slow-range currents at ff with 1.70 V, hot and cold.
   The larger peak draws the tail node lower, and at ss_cold the tail's V_DS at the fast-range
   peak fell from 0.151 to 0.143 V, below the 0.15 V of the headroom rule. W = 18 um still gave
   only 9.89 uA at ff hot, and at 15 um the V_DS had 1 mV of margin, so no width was found that
   meets both.

Tail headroom at the fast-range peak
   At the peak the whole tail current flows in one input device, so the tail node sits at vref
   less that device's V_GS, and only a smaller peak or a wider pair can raise it. The limit width
   sets the peak and is held by the slow-range rows at ff (above). A wider pair was tried on the
   schematic block bench at ss_cold in the fast range. W = 120, 140 and 160 um at L = 1 um gave
   0.154, 0.158 and 0.161 V, against 0.143 V at 80 um, but the larger gate capacitance on fb and
   ref slowed the tails, so the push current at pg 20 ns after the step fell from 7.06 uA to 5.07,
   4.76 and 4.50 uA, and the pull current from 5.51 uA to 5.18, 4.94 and 4.69 uA. The tails'
   20 ns rows are already missed, so the pair stays at 80 um. The case is the row
   ``tail_headroom_peak``, missed only at ss_cold in the fast range (0.143 V on the extracted
   core, 0.16 V or more everywhere else), and is listed with its four attempts.

Phase margin with a larger fixed tail
   The fixed tail sets the gm at balance, since the added tails are off there. Five times ibn
   gave a fast step of 153 / 84 mV at ss_hot but only 51 degrees of phase margin at ss_cold in
   the fast range, at 0.2 mA. Four times ibn keeps at least 60 degrees at every corner.

Tails within 20 ns, third attempt
   The budget asks for 100 uA at pg 20 ns after a 50 mV input step at ss_hot. The redesigned
   tails give 4.4 uA (push) and 4.8 uA (pull) there. The bench's input ramps over 10 ns through
   10 kOhm, the sensing node must rise from 0.1 V to the diode's threshold before the added tail
   conducts, and regeneration starts near 15 ns. The peak is also capped near 16 uA by the
   series limit that stops the limit cycle above, so 100 uA is out of reach while the light-load
   cycle must be avoided. The slow-range figures (10 uA within 200 ns) are met at 10.6 and
   10.9 uA. The fast rows stay pending with these figures after three recorded attempts.
   With the loads in two fingers and the limits at 22 um, ``signoff run signoff/ldo.toml`` gives
   3.92 and 4.25 uA on the extracted core, and the peak on the block bench is near 23 uA.

Tails that start after the dip
   At equal supply current the tails bought nothing on the undershoot (164.3 against 165.3 mV
   at ss_hot, schematic). Each sensing node rested near 0 V, starved by its threshold sink, and
   had to climb to the added tail's V_GS on the small difference current, so the pull tail
   carried 1 uA only 20 ns after fb passed its threshold, when most of the dip was over. Each
   node is now held about 0.1 V below that V_GS by an nfet follower (m_pull_clamp,
   m_push_clamp) whose gate comes from a replica of the added tail at a fourteenth of its 1 uA
   current density under a replica of the follower, both biased from ibn, so that the rest
   tracks process and temperature. block_ea gives 0.107 to 0.132 V below the 1 uA gate voltage
   at ss_hot and 0.078 to 0.096 V at ss_cold (signoff run signoff/ldo.toml, extracted core). The
   clamp carries the threshold's excess over the sense copy, which counts in the supply.

Sensing current given to the plain copy
   Three half-size sense copies drew 3.6 of the amplifier's 14.4 uA, and at equal supply the
   plain copy's tail turned that into gm. The copies are now a sixth of a side (W = 1.25,
   L = 1.5 um), so four of them (two sense copies and two threshold references) and the two
   clamps draw less than the three half copies did. The added tails were shortened to
   L = 0.15 um so that their gates load the sensing nodes less, and the thresholds were lowered
   from 3 to 1.5 times the other side. On the schematic at ss_hot the fast step went from
   164.3 / 118.4 to 156.2 / 94.3 mV at 15.0 uA, against 181.2 / 198.8 mV for the plain copy at
   the same supply (compare, schematic).

Threshold flipped by mismatch at 1.25 to 1
   A candidate with copies of W = 0.625, L = 1 um, diodes of 1 by 0.5 um and the threshold at
   1.25 to 1 gave 158.5 mV at ss_hot (22% ahead of the plain copy), but in 12 fixed-seed
   samples at tt five tails rested between 1 and 6 uA at balance, because the mismatch of such
   small mirrors is larger than the 25% between the threshold and balance. The copies are now
   1.25 by 1.5 um, the threshold diodes 2 by 0.5 um and the threshold 1.5 to 1, which keeps the
   largest rest at 0.54 uA and every 1 uA onset at least 3.6 mV from balance in 16 samples.

Bursts after the ramp
   The tails track the 95 uA/ns ramp in bursts some 35 ns apart, and with the cross-coupled load
   at k = 0.5 or with the fixed tail at three times ibn a third burst crossed half its peak just
   after the ramp ended, at ss_hot or ss_cold (step_fast, schematic). A fixed tail of three
   times ibn gave the best undershoot at equal supply, 19.6% ahead at ss_hot, but fired late on
   one edge at two corners. The load's cross-coupled pair went to k = 0.2, the fixed tail stays
   at four times ibn, and the push side's sensing diode is a tenth wider than the pull side's,
   which leaves no firing after either ramp at the four corners, at 1.95 V and at ff and tt hot.

Slow tails weak at the ff crossings, again
   With copies of W = 0.84 um the static pull current at 50 mV of error in the slow range at ff
   with 1.70 V was only 8.4 uA (block_ea, schematic), since the loop no longer regenerates there.
   The copies went to W = 1.25 um and the pull side's sensing diode to 0.5 um, which gives
   10.6 uA (ff cold) and 11.2 uA (ff hot) at 200 ns.

Range change fires the pull tail
   With the threshold near 1.25 to 1, switching to the fast range at 0.05 mA added the 30 uA
   preload within 10 ns, vout fell 20 mV and the pull tail reached 2 to 7 uA at every corner. In
   ldo_bias the preload switch's gate now ramps, charged by a quarter of ibias and discharged by
   half of it into 0.45 pF of MIM, so vout moves by at most 7 mV and neither tail passes 0.2 uA
   after either change (func, schematic).

Output sigma from the pull mirror
   With the smaller, faster loads the pull mirror of W = 2, L = 0.5 um set most of the output's
   mismatch, 7.0 mV of sigma at tt (16 samples, schematic). It is now 4 by 1 um, which gives
   5.0 mV. Its output device is 0.9 of the diode (W = 3.6 um) because the output's drain sits
   0.5 V above the diode's, and that centres the amplifier's offset and the two thresholds
   about balance (vout 1.4007 V at tt against 1.4062 V with equal devices).

Output sigma above its budget line
   Over 30 samples at tt with ldo_ea and ldo_miller extracted the output's sigma is 6.9 mV in the
   slow range and 6.2 mV in the fast range (signoff run signoff/ldo.toml), against 5.0 mV from 16
   schematic samples and the error budget's 5.7 mV line. The cross-coupled load at k = 0.2
   lowers the amplifier's gain, so its mirrors' mismatch reaches the input less attenuated. The
   systematic spread fell to 6.6 mV, so the output error goal is 27.4 mV of 35 mV, and the row
   stays met.

Tails within 20 ns, fourth attempt
   With the clamped sensing the 50 mV step gives 4.4 uA (push) and 3.9 uA (pull) at pg 20 ns
   after the step at ss_hot (block_ea, schematic), against 100 uA. The tails reach 1 uA 12.7 and
   16.9 ns after fb passes their static threshold in the closed loop (step_fast, schematic),
   because the sense copies follow the side nodes, whose load gates and the pair's drains
   make a time constant of several nanoseconds, and then regenerate to about 30 uA in a further
   10 ns. Copies of a quarter of a side shortened the lag to 10 to 15 ns but fired after the
   ramp. Both rows and the lag row stay pending with these figures.

Tail headroom at the peak, fifth attempt
   The 88 um limits and the short added tails raise the peak, and at ss_cold in the fast range
   the tail node falls to 0.100 V at the peak (block_ea, schematic), against 0.143 V before. An
   earlier candidate with 66 um limits gave 0.108 V there, and one with 44 um limits let a burst
   cross half its peak after the ramp at ss_hot with 1.95 V. The row stays pending.

Rest point under its floor over mismatch
   With every leaf extracted and the fingers joined, sensing_rest_below_pull_mismatch and
   sensing_rest_below_push_mismatch fail in the fast range at tt: the pull node rests 0.008 V
   and the push node 0.037 V below their tails' 1 uA gate voltage in their worst samples,
   against a floor of 0.05 V (mean 0.074 and 0.086 V, sigma 0.025 and 0.019 V over 30 samples).
   Magic's finger-by-finger extraction of ldo_ea, whose mismatch draws fall on other devices,
   gave sigma 0.019 and 0.017 V and met the floor by 2 mV at worst (0.052 V). The floor lies
   within 3 sigma of the mean in both views, so neither meets it with margin, and the rows stand
   in the pending list. The rest point is set by matched devices of the sensing path, the clamp's
   replica against the added tail and the sense copies, whose matching must improve.

Column burst from idle, first attempt
   The burst from 0.05 to 10 mA and back in 100 ns falls 311.4 mV at ss_hot (step_burst,
   extracted leaves) and 279.1 mV on the schematic, and at every corner one pull firing starts
   after an edge's ramp (extracted leaves). At ss_hot and ss_cold it is a third burst 109 to
   131 ns after the rise, and at tt and ff_cold a 5 to 6 uA firing 355 to 399 ns after the
   release. On the schematic at ss_hot fb passes the pull threshold about 7 ns into the edge,
   but over the next 10 ns the threshold sink's gate (side_a_copy) falls only 5 mV and side_b
   20 mV, because both follow the side nodes. The pull tail carries 1 uA 12.2 ns later, when
   vout is already about 160 mV down, and vout bottoms out at 30 ns. A 100 fF capacitor from fb
   to side_a_copy was tried in a copy of the schematic netlist, so that a falling fb cuts the
   threshold current at once while every rest point stays where it was. At ss_hot it took the
   burst from 279.1 / 124.4 to 249.1 / 114.8 mV and the pull lag from 12.2 to 8.1 ns, and at tt
   from 236.3 to 216.7 mV, with block_ea's rest figures unchanged (schematic). The kick acts on
   every fall of fb, so after the ramp the pull tail fired again on each dip of a 1.28 to 1.36 V
   ring. The burst at ss_hot had four late firings, and step_fast had two at ss_hot and one at
   tt where it had none (schematic). 50 and 200 fF gave 256.3 and 244.0 mV with three and four
   late firings. The capacitor was not kept. It leaves the push lag of 16.7 ns as it was, so
   the lag row would stay missed as well.

Advantage lost to the plain copy at k = 0.5
   Judged against the equal-supply plain copy with its cross-coupled pair at k = 0.5, which
   keeps 46.5 to 48.2 deg of phase margin with Cc at two units, the design undershoots 8.3% more
   at ff_cold (109.7 against 101.4 mV) and 3.7% more at tt, 1.8 to 2.4% less at ss_cold and
   ss_hot, and overshoots 17.4% less at ff_cold and 32.3 to 39.0% less elsewhere (compare bench in ``signoff run
   signoff/ldo.toml``, extracted leaves). The pair's gain boost serves the plain amplifier as
   much as the design, and the tails arrive too late to add to it. The design's own pair was
   widened to k = 0.5 in a copy of the schematic netlist as an attempt at both advantage rows.
   It gave 151.4 / 92.0 mV at ss_hot, 123.4 / 76.8 mV at tt, 102.3 / 87.6 mV at ss_cold and
   99.6 / 79.6 mV at ff_cold (step_fast, schematic), but two tails fired after the ramp at
   ss_cold, three at ss_cold with 1.95 V and one at ss_hot with 1.95 V, the bursts that set
   k = 0.2 in the first place. The pair stays at k = 0.2.

Pass device and Miller network
-------------------------------

Wider pass device for the gate swing
   The 576 um pass device needed 0.32 V of gate swing from 0.5 to 10 mA at tt and 0.37 V at
   ss_hot, which the Miller coupling alone turns into about 0.3 V of undershoot. Doubling it to
   1152 um (16 segments of 72 um) cut the swing and the fast undershoot by about 40 mV, with the
   gate capacitance still near 1.3 pF. Beyond that the slow-range overshoot at ss_hot grew.

Light-load gm half the estimate
   At 0.05 mA the pass device gives 0.64 to 0.89 mS, not the 1.5 mS of the budget, because
   its subthreshold slope factor is about 2.6 at L = 0.15 um. Widening it does not help, so the
   output pole at light load is about half the budgeted value. The phase margin is measured at
   0.05 mA at every corner instead of relying on the estimate.

Rz too high at ss_hot
   A 20 kOhm Rz gives beta gm_eff Rz = 1.05 at ss_hot, because res_high_po is 14% high at that
   corner and rises about 3% more at 85 C. Rz is 18 kOhm at typical (21 kOhm at ss_hot).

No model for wide fingers
   pfet_01v8 fingers of 9 um have no model bin ("could not find a valid modelname"), so the pass
   segments use fingers of 4.5 um.

Supply rejection short of 20 dB at 100 kHz
   With Cc at four MIM units (5.5 pF) and ibn at 1.1 uA in the slow range, the loop crossed
   unity near 0.58 MHz at ss_hot in the slow range with 84 deg of phase margin, and the
   rejection at 100 kHz was 13.8 dB there and 19.7 dB in the fast range at tt (extracted
   leaves). Probes on copies of the extracted netlists at ss_hot in the slow range gave 15.4 dB
   with three units, 18.3 dB with three units and ibn 1.5 times as large, 19.3 dB with three
   units and 1.75 times, and 20.5 dB with two units and 1.5 times. Cc is now two units (2.8 pF)
   and the slow leg of ldo_bias six references' worth (1.65 uA), while the fast leg adds one
   (1.93 uA, as before), so iq_slow rises from 16.4 to 21.1 uA at tt. The pg share of a vout
   swing (miller_alpha, psrr bench) is 0.72 to 0.80 against the 0.7 that the load step needs,
   lowest at ff_cold, and the phase margin is at least 60 deg. A third unit would keep alpha
   near 0.84 but leaves the slow range 1.7 dB short.

Bias and divider
----------------

Cascode bias diode too long
   The first cascode bias diode (W = 1, L = 20) left 0.58 V across the mirror and only 0.22 V
   across the output cascode at ss_cold with the ibn node at 0.9 V. L = 10 balances them near
   0.40 V each.

Fast-range ratio on its limit
   The first fast leg gave exactly 1.80 times the slow-range ibn, so mismatch would exceed the
   1.8 bound about half the time. The legs are now 4, 4 and 3 units, which gives 1.75.

Mismatch draws follow the netlist order
   The redrawn ldo_bias first listed its devices in drawing order. Its netlist held the same
   devices, sizes and nets as the typed-out one, and the dc bench at tt (ldo_ea and ldo_miller
   extracted) gave the same output without mismatch, but its 30-sample run moved (sigma 5.609
   to 5.614 mV in the slow range) because each mismatch draw goes to the instance in that place
   of the netlist. The drawn schematic now keeps the instances in the typed-out order, and its
   netlist is the same file.

Layout
------

Loads split into half-width fingers
   The first ldo_ea layout drew the W = 5 um loads and output mirror pfets (m_load_a, m_load_b,
   m_push, m_pull_copy) as two 2.5 um fingers each, so that the loads and the output mirrors
   could be interdigitated. LVS matched after merging the parallel fingers, but the models bin
   on finger width, so the extracted block bench lost 11% of gm (179 against 202 uS at tt)
   against a schematic drawn with one 5 um finger. A second layout kept every single finger at
   its schematic width, which left the loads side by side and not interdigitated. The schematic
   now gives these four devices two fingers (nf = 2), the same finger width as the sense copies
   and the cross-coupled pair, so every pfet ratio is a count of equal fingers and the drawn
   ABBA rows are what is simulated. On the schematic this moved the ss_hot fast step from
   163.4 / 121.2 to 164.9 / 125.5 mV and the lowest phase margin at ss_cold from 60.8 to 67.2 deg.

Gap under the pfet well
   Magic and KLayout reported nwell.2a and hvi.5 between the pfet islands. The common n-well
   stopped 5 nm above the lower edge of the wells that the generator draws round each island,
   which left slivers of spacing between them. The common well now reaches 0.6 um below the
   contact strips.

Notch above the pair's p-taps
   met1.2 fired where the straps from the p-taps beside the pair's dummies started at the top
   of the tap diffusion, 0.09 um above the tap's metal1. The straps now start inside it.

Heights from an unplaced cell
   The pfet row was first placed with the offsets of the 5 um cell for both pfet widths, and the
   n-well with the unplaced cell's heights. DRC then failed on the n-well and taps, and after
   that fix LVS found the 2.5 um pfets' sources and drains open, since their strips began above
   the straps. Each island is now placed by its own contact strips.

Notch between two pull_mirror vias
   In the layout of the clamped schematic, met1.2 and met2.2 fired in Magic and KLayout on the
   pull_mirror track. The via from the output pfet and the via from m_pull_diode stood 0.9 um
   apart, which left 0.1 um of metal1 and metal2 between their pads beside the 0.4 um track.
   m_pull_diode now sits 0.1 um further left, and the pads are 0.2 um apart.

push_sense in two pieces
   When the clamp followers moved under the sense copies, LVS left pull_sense and push_sense
   unmatched. The push_sense track still ran from the copy's drain to the follower's source,
   which now share one x, and no longer reached m_push_sense and m_push_threshold. The track now
   runs from the follower's source to the threshold's drain.

Sensing tracks side by side
   The first layout of the clamped schematic placed the clamp followers under the clamp pfets at
   the right end of the cell, and pull_sense and push_sense ran there on neighbouring tracks for
   15 um. DRC and LVS were clean, but the extracted fast step at ss_hot overshot 126.6 mV against
   94.3 mV on the schematic. Reruns of the same bench on the extracted netlist with parts of the
   ldo_ea wiring capacitance removed gave 99.5 mV for the extracted devices alone and traced most
   of the rest to side_a and side_b and to the sensing and gate nodes. The followers now sit under
   the sense copies, the gnd track runs between side_b and side_a, and the gate tracks are 2 um
   apart. The extracted overshoot is 122.6 mV.

Corner contacts of the divider's guard ring
   The first ldo_divider asked the kit's res_high_po generator for contacts on all four sides
   of its guard ring, and KLayout (ct.2, m1.1) and Magic (mcon.2, met1.1) fired at the four
   corners, where the generator overlaps the contacts of two sides that meet. The ring is now
   contacted on its top and bottom sides only.

gnd label on an uncontacted side
   After that fix LVS reported a net untied_substrate and a gnd port with no resistor end. The
   gnd label still sat on the ring's left side, whose metal1 had gone with its contacts, so it
   labelled a floating piece of metal. The label is now on the top side's metal1.

Cascode wells apart in ldo_bias
   Magic and KLayout reported nwell.2a and hvi.5 between the cascode islands of ldo_bias. The
   common n-well stopped 0.2 um below the diffusion, while the generator draws each
   downward-contacted cascode's own well 0.5 um below it, which left 1.1 um gaps. The common
   well now reaches 0.55 um below the diffusion.

Notch at the corner of soft_sink
   met3.1 fired where the horizontal metal3 of soft_sink began at the centre line of its
   vertical run and left a notch narrower than 0.3 um. The horizontal now starts 0.2 um further
   left.

Metal3 beside the ramp capacitor
   capm.11 fired twice in ldo_bias. The soft_sink run first passed 1.2 um above the ramp
   capacitor, and once it was moved the soft_sink via2 in the middle row stood 1.325 um from the
   capacitor's edge, both under the 1.34 um that unrelated metal3 must keep. The run now passes
   1 um below the range_b track, and the unit rows are placed 60.4 um left of the capacitor.

Pass rails fed at one end
   The capacitance-only extraction of signoff/core.toml gives ldo_pass 30.9 mA at its dropout
   point at ss_cold (block_pass). An extraction with wire resistance, run once on a scratch copy
   of the drawn configuration, gave 22.5 mA with vin and vout labelled at the left end of their
   rails, mostly from 1.34 Ohm of the vout rail between the label and the middle of the row. With
   the labels at the rails' middles it gave 26.3 mA (0.56 Ohm left on vin and 0.97 Ohm on vout),
   about half of it in the kit's p+ diffusion contacts, which the generator already fills. The
   labels now sit at the rails' middles, and a top cell must feed both rails there or along their
   length. Both figures meet the 12 mA of the pass row.

Fast-leg switch on an output drain
   With the slow leg of ldo_bias at six units and the fast leg at one, the mirror row became
   casc_bias, R R O O O, F, O O O R R, soft_src at the same width, but LVS of ldo_bias failed:
   the fast leg's switch still stood under the first column of the right-hand island and rose
   to it in metal1, and that column had become an output drain, so out_mid took the switch's
   source and vin lost it. The switch now stands under the island's first vin column.

Cc climb under a single row
   With Cc at two units in one row, Cd fills the left column down to the row's foot and the Rz
   strips stand below it, so the metal4 climb from the last strip ran under the first Cc unit
   instead of into it, and LVS of ldo_miller found cc_plate split from the resistor end. The
   climb now turns up into the first unit whenever it arrives below the row.

Sensing wiring in the channel, second attempt at the lag
   On the extracted leaves at ss_hot the pull and push tails carried 1 uA 15.3 and 20.5 ns
   after fb passed their thresholds, against 12.7 and 16.9 ns on the schematic, and the
   undershoot advantage fell from 13.9% (schematic) to 9.0% (``signoff sim signoff/ldo.toml
   step_fast`` and ``compare`` at ss_hot). Magic's extraction gave pull_sense and push_sense
   4.1 and 4.9 fF of wiring and their tails' gates 1.9 and 2.0 fF. Each sense copy's drain
   reached its clamp follower over 9.2 um of metal1 across the channel, each threshold's
   drain climbed to a metal2 track of its own, and each diode reached its tail's gate through
   a link and a jog 3.8 um lower. The same step_fast run with those capacitors removed from the
   extracted ldo_ea gave 13.9 and 18.3 ns and 167.0 mV, so this wiring holds at most 1.4 and
   2.2 ns of the lag. Removing the side nodes' 49 fF instead gave 14.1 and 19.1 ns.

   The sensing row now stands 5 um higher, where every strip crosses the gnd track, so that
   the sources take small vias there. The clamp followers are two islands with the replica's
   follower between them, each threshold reaches its clamp's source in metal1 over the top of
   the short sensing diode between them, and each copy's drain drops straight onto that
   source. The added tails and the replica sit 1.4 um under the row, and each diode's link is
   a straight drop onto its tail's gate bar. The limits rise by only 3.5 um, since 0.5 um more
   brings the clamp sink's gate onto the pair's right dummy and shorts ibn to gnd. The
   sensing nodes now carry 2.7 and 2.6 fF and each gate 1.7 fF, and the cell is 52.3 by
   46.5 um (50.0 um high before). The fast step with every leaf extracted
   (``signoff sim signoff/ldo.toml step_fast`` and ``compare`` at each corner) moved as
   follows, with no firing after the ramp at any corner:

   ========  =================  =================  ===================  ======================
   corner    pull lag (ns)      push lag (ns)      undershoot (mV)      undershoot advantage
   ========  =================  =================  ===================  ======================
   tt        13.1 to 12.8       17.8 to 17.2       137.3 to 136.9       5.9 to 6.2%
   ss_cold   12.3 to 11.9       16.8 to 16.2       116.5 to 115.7       10.3 to 10.9%
   ss_hot    15.3 to 14.8       20.5 to 19.8       171.4 to 170.5       9.0 to 9.5%
   ff_cold   11.6 to 11.3       15.4 to 14.8       109.1 to 108.8       2.3 to 2.6%
   ========  =================  =================  ===================  ======================

   The overshoot advantage at ss_hot rose from 39.6 to 42.2%. The rest points at tt in the
   fast range stay at 0.085 and 0.088 V below the 1 uA gate voltage (block_ea). Magic lists
   the redrawn devices in another order, so the mismatch draws fall on other devices, and over
   30 samples there the worst rests moved from 0.008 and 0.037 V to 0.011 and 0.032 V. tail_lag_fast
   and advantage_undershoot stay pending, since the remaining lag lies in the side nodes and
   in the sense copies that follow them.

Benches
-------

Positive-feedback loop read through the main loop
   With the main loop closed for ac, the probe at the cross-coupled load's link also saw the main
   loop and read up to 1.3 at tt and 3.6 in one mismatch sample. The loop-gain bench now keeps
   the main loop closed for the operating point and open for ac at fb, so each probe reads its
   own loop.

Noise source without an ac value
   ngspice's .noise refused the reference source, which had no ac value, and printed no total.
   The source takes an ac magnitude that the noise bench sets.

Measures lost between analyses
   A block bench first printed empty values, because meas results belong to the plot of their
   analysis and are gone once a later analysis changes the current plot. Figures are now kept in
   ngspice variables.

Probe placed in every cell with the link's name
   The first link swap replaced every element of that name in the netlist, not only the one
   inside the named subcircuit, so a netlist with two cells that both hold a link called r_link
   got two probes. A unit test on such a netlist caught it, and the swap now works inside the
   named subcircuit only.

Measure time given as an expression
   The amplifier bench first computed its 20 ns and 200 ns deadlines with let and passed them to
   meas as at=, which ngspice read as an unnamed expression and failed. The deadlines are now
   .csparam values, evaluated from rng before the run.

Tail loop gain at a held error reads below one
   pfloop holds fb 50 and 150 mV from vref and reads each tail loop with a tian probe. With the
   expansive sensing every such reading lies between 0.22 and 0.45 at the four corners and
   between 0.17 and 0.52 over the mismatch samples (``signoff run signoff/ldo.toml``, extracted
   core). A held operating point of a loop that regenerates can only be stable on its series
   limit, where the added tail has little gain left. The figures are printed as a record and
   judge nothing. Regeneration is judged on the block bench instead, by the peak current at pg
   and its delay.

Control block moved into an included file
   Once the two start-up decks shared one body, the unit tests that run the start-up control
   block on a known circuit failed with "no control block in startup", because they read only
   the bench file. They now also read the bench files that it includes.

Gain margin read from an empty range
   The stability bench compared the ac plot's frequency vector, which is complex, with the
   unity-gain frequency. The comparison was false at every point, so the gain margin came from
   an empty maximum and read 120 dB, although the phase crosses -180 deg above unity gain at
   every load (9.0 dB at ss_hot in the fast range). The bench now compares the real part,
   interpolates the loop gain at each crossing, and prints the lowest phase above unity gain
   for a load whose phase never crosses.

Error lines that passed
   The runner's check for ngspice error lines used ``\b``, which in a Tcl regular expression is
   a backspace and not a word boundary. A line such as ``Error: &phase_low: no such variable``
   passed unless it also held one of the listed phrases. The check now uses ``\M``.

Ripple lost to the precision of meas
   A meas result keeps seven significant digits, so 1 uV at 1.4 V reads as nothing, and every
   settled window first gave a ripple of exactly zero. The ripple figures now measure the
   deviation of vout from 1.4 V.

Comparison read as a redirection
   In a let line of the control language, ``<`` is taken as an input redirection. Comparisons
   inside let use ``lt`` and ``ge``.

File name taken for a variable
   The first amplifier bench wrote its two sweeps of fb from a foreach loop into
   ``sweep_$direction.txt``. ngspice read ``$direction.txt`` as the name of a variable and
   stopped with "direction.txt: no such variable". The two sweeps are now written out one after
   the other with fixed file names.

Comparison against a weakened plain copy
   The second redesign narrowed the cross-coupled pair from k = 0.5 to 0.2 to stop a burst after
   the ramp, and the equal-supply plain copy kept the narrower pair, although only the loops'
   bursts ruled out the wider one. The compare bench now also runs that copy with the pair at
   k = 0.5, probes the phase margin of every copy with the stability bench, and judges against the
   faster copy that reaches 45 deg. The k = 0.5 copy keeps 62 to 64 deg and undershoots 137.8 mV
   at tt and 178.6 mV at ss_hot, against 145.9 and 188.3 mV at k = 0.2, so the design's
   undershoot advantage falls to 0.4 and 4.0% (compare bench, extracted leaves).

Edge windows from reprinted times
   The fast steps' shared measures first held the edge times as vectors and passed them to meas
   with ``$&``. The reprinted 3E-05 lies one rounding above the load's breakpoint at 30u, so the
   minimum after the release skipped the breakpoint's own sample and read 1.395000 V where the
   written time gives 1.394969 V (step_fast at ss_hot, extracted leaves). The decks now set the
   edge times as text, and step_fast's waveforms and measures are the same as before the split,
   digit for digit.

Behavioural model
-----------------

Block benches fed a larger bias than the regulator
   The sum of the block benches' supply currents gave a fast-range ground current of 59.2 uA at
   tt, against 50.5 uA from the whole-circuit iq bench (make sim, drawn leaves extracted). The ldo_bias block bench sources ibias
   from vin through its 10 MOhm, which delivers 1.10 uA, while the whole-circuit benches sink
   1.00 uA from the pin through 10 MOhm to ground, which delivers 0.92 uA. Every mirrored current
   (ibn, the preload, the amplifier) was therefore 19% high. The model's amplifier deck now
   feeds ldo_bias from the benches' own bias source and passes the ibn that it measures to the
   amplifier's block bench, and the sum agrees with the iq bench within 0.1 uA in both ranges.

Output admittance from one point of two
   ``ac lin 2 1k 1meg`` left a vector that the control language treated as a scalar, so indexing
   its two points failed and the amplifier's output conductance came out empty. The deck now
   runs one single-point ac analysis at each frequency.

Loop counter lost to the next analysis
   The pass device's capacitance sweep first counted V_SG with a vector, which belongs to the
   plot of the analysis that was current when it was set and is gone after the first ac run. The
   sweep now steps through a listed set of values with foreach and keeps its readings in
   variables.

Capacitances read with the wrong sign
   The pass deck sets the gate and drain through sources from vin, so an ac excitation moves the
   node by minus one and every capacitance first read negative. The signs now follow the
   sources' orientation.

Gate-drain coupling that is not reciprocal
   In saturation the pass device's gate responds to its drain through about 0.03 pF at tt, while
   its drain current responds to the gate through about 0.4 pF. The model takes the gate's
   response (the derivative of gate charge with drain voltage) as the Miller coupling at pg,
   since that is what moves pg during a load step. The drain's larger share only adds a current
   of about 1 uA at vout.

Unreadable values that parsed
   Verilator's ``$sscanf`` reads ``1.2x`` as 1.2 and reports a full match, and it returns -1, not
   the count, when a format holds more fields than the line. The model therefore checks each
   line twice, once for the expected fields and once with a trailing ``%s`` that must find
   nothing, so a garbled value stops the run.

Model undershoot shallower than the transistors
   The model bench (signoff sim at each locked corner, drawn leaves extracted) puts the model's
   fast undershoot 8.6 to 10.8% below the transistors'. The transistor waveforms at tt show why: the pass current
   at every instant matches the fitted table within 0.1%, but the amplifier pulls only 5 to 7 uA
   (its fixed tail) for the first 30 ns and its added tails regenerate to 20 uA near 40 ns,
   while the one-pole transconductor reaches its gm times the error within about 10 ns. The
   model therefore pulls pg down earlier. The error was within the specification's 20%, so the
   model first kept its single pole and its clip at the tails' peak current.

Model overshoot 40% above the transistors
   With that amplifier the model overshot the load release by 145.7 mV at tt against the
   transistors' 104.0 mV, and by 173.9 against 126.8 mV at ss_hot (make model, drawn leaves
   extracted). Through the release the transistors' pass current matched the fitted table within
   2 uA, and the two pg waveforms moved together for the first 50 ns. The amplifier did not. At
   30 to 55 mV of error the transconductor gave gm times the error, 5 to 8 uA, and never reached
   its clip at the 21 uA peak of block_ea's 50 mV step, while the transistors' push tail fired
   beyond about 17 mV of error and brought the amplifier to 20 uA at the overshoot's peak, 110 ns
   after the edge. The model's amplifier is now the class-A stage, which saturates at its own
   6.4 uA (push) and 6.6 uA (pull), and the two added tails, each with its static current over
   the error from dc sweeps of ldo_ea with and without the tails, reached by regeneration fitted
   on the block's 50 mV steps.
   At tt the overshoot is 99.6 against 104.0 mV and at ss_hot 114.6 against 126.8 mV.

Added tails regenerating at one rate
   With one regeneration rate fitted on the 50 mV steps, a trial fit at tt gave 87.0 mV of
   overshoot (model). During the release the error stays 20 to 30 mV for some 40 ns, just past
   the push tail's threshold, and there the model's tail rose about 5 ns before the transistors'
   and carried 1.5 to 2 uA more. Steps of 20 to 120 mV on ldo_ea alone (tt, fast-range bias,
   extracted) showed why: the transistors' push tail reaches 10% of its level 32 ns after a 20 mV
   step but 12 ns after a 120 mV step. The rate is therefore scaled by the tail's level against
   the fixed tail's current, L / (L + I_A). Replayed on the 30, 80 and 120 mV steps, which the fit
   does not see, the fitted tails then reach 10% of their level within 3 ns of the transistors'.

Added tails read from the input error
   A trial that drove the tails from the input error, not from the pair's error behind its
   pole, let them fire before the side nodes had moved, and the overshoot at tt fell to
   78.4 mV (model). The sensing copies sit on the side nodes, so the tails read the pair's error.

pg above the transistors' at full load
   At 10 mA the model's pg sits 3 mV above the transistors', because the model has no resistance
   in its rails and the transistors' pass device sees 2.5 mV less V_SG through the bench's 0.1 Ohm
   and the 0.15 Ohm vin rail. A stimulus that lowered vin by that drop moved the overshoot at tt by
   0.3 mV (model), so the rails stay out of the model.

Crossing time cut to whole steps
   The fit's crossing time of a series divided with Tcl's integer arithmetic when the samples
   were integers, which a unit test caught as a crossing half a step early. It now divides in
   floating point. The decks' records are always floating point, so no fit had been affected.

Current-sink load below ground
   The first decks of ``make outside`` loaded vout with the 0.05 mA current sink of the
   start-up bench. Where the input ramp comes late, the sink drove vout to -0.67 V before the
   input rose, held there by the preload switch's drain junction. Those decks load vout with
   28 kOhm instead, which draws 0.05 mA at 1.400 V and nothing without an input.

Planted faults
--------------

Cross-coupled fault lost with k of 0.2
   The second circuit fault drew the cross-coupled pair at L = 0.5 um, which raised the load
   loop gain above one while k was 0.5. With k at 0.2 even a cross pair as wide as the loads
   reads a load loop gain of 0.86 (pfloop at tt and ss_hot, slow range, schematic), so that slip
   is no longer caught by any row and its patch no longer applied. The fault is now both
   threshold sinks drawn at the width of the side diodes they mirror, which puts each threshold
   at balance: the pull node then rests 0.02 V above to 0.01 V below its tail's 1 uA gate voltage
   instead of 0.10 V below (block_ea, schematic, four corners), and sensing_rest_below_pull
   catches it. It moves the tails' threshold and rest current, which the model fits.
   The cross-pair slip is kept as a listed miss. Its patch, redrawn for the k = 0.2 pair in the
   schematic and the layout alike, raised the load loop gain from 0.065 to 0.78 at most (pfloop,
   ff_cold, slow range, extracted leaves), and with Cc at two units from 0.058 to 0.56, still
   under the row's 0.999, so no row catches it and
   it stands in the pending list. The pair still adds less gain than the diode loads take away,
   so the slip leaves the amplifier stable, and the design is not weakened so that it is caught.

Output mirror error absorbed by the boost load
   The push mirror drawn at half its ratio was tried first as the fault that moves a figure of
   the model. It raised vout only from 1.4036 to 1.4224 V at tt on the schematic (slow range),
   inside the 1.435 V limit, because with the cross-coupled load at k = 0.5 a 2 to 1 output ratio
   needs only a 1.25 to 1 imbalance of the pair, about 10 mV at the input. The planted fault
   draws the cross-coupled pair at 0.5 um instead, which lifts the load loop gain from 0.22 to
   between 1.88 and 3.31 at the four corners (extracted) and fails its row at each of them.

Unit noise read from a renumbered device
   block_divider read one unit's noise as the contribution of xr_top_1, a schematic name that
   the extracted divider, whose devices are renumbered, does not have. The bench now places one
   unit alone in a divider of its own with the same loads on its fb and reads that unit, which
   gives 12.512 uV at tt against 12.515 uV from the named unit of the schematic.

Preload in the slow range read as a missing prefix
   bias_preload_off first stood unmeasured, because signoff took the slow range's leakage of some
   1e-6 uA for a figure without its unit's prefix. The block_bias bench lists preload_ua as
   printed.

Extracted pass device triples the transient run
   Magic extracts one transistor for every finger, so the drawn ldo_pass brings 256 instances
   and ldo_ea 92 in place of 36. A fast step at ss_hot with the pass device written finger by
   finger took 53 s against 18 s with its schematic, which would have taken CI past its 30
   minutes. scripts/fingers.tcl joins the fingers that share all four nets, model, w and l into
   one instance with m and mult, and averages their diffusion areas so that the totals are kept.
   LVS matches the joined netlists against the schematics. With ldo_ea joined the step took 8 s
   and its undershoot went from 167.377 to 167.379 mV, and with the pass device joined as well
   it took 7 s and went from 169.341 to 169.343 mV. mult keeps the kit's mismatch at the summed
   area, as separate fingers would give it.

gnd port of ldo_pass left out of its schematic
   The script that types out ldo_pass first gained the gnd port in its symbol only, since the
   edit of xschem/ldo_pass.tcl did not match its line. The subcircuit still had gnd, from the
   symbol, but the schematic did not show the port and its PININFO listed three pins. The script
   now draws the gnd port with a note that it takes the p-tap ring.

Datasheet
---------

A run time in the model's figures
   The first datasheet listed the model check's run time among the fitted parameters, so no two
   runs of ``make datasheet`` wrote the same file. ``make model`` now prints the run time only on
   its console and keeps it out of ``build/model/CORNER/figures.txt``.

Hazard column read as a flag
   The datasheet first read the hazard column of doc/outside.csv as yes or no, while
   ``make outside`` writes a sentence naming the peak, or nothing. The reader now takes an empty
   field as no hazard and a sentence as one, and still fails when either disagrees with the
   voltages.

Rejection figures unknown to the datasheet
   Once the psrr bench printed psrr_10k, psrr_1m and miller_alpha, ``make datasheet`` stopped
   with "key psrr_10k not known", because the list of each bench's figures in
   scripts/figures.tcl still named psrr_100k alone. The list now holds all four.

CI past 30 minutes
   The compare bench now also runs the k = 0.5 copy and the stability bench on every copy, so
   the datasheet's own comparison at four corners took about 13 minutes with two jobs at a time
   and the clean-clone run would have taken about 32 minutes. The datasheet now runs four jobs
   at once and starts the comparison workers first, and the run took 24.3 minutes.

gnuplot on an empty HOME
   With HOME empty, gnuplot 6.0 crashes at start, so the clean-clone run failed its tool check
   before any bench ran. ``.ci/run`` now makes its own HOME before the tool checks instead of
   after them.
