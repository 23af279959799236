slofast-ldo datasheet
=====================

slofast-ldo is an output-capacitorless low-dropout regulator on SKY130 for the analog supply of a
CMOS image sensor. It makes 1.400 V within 35 mV, untrimmed, from a 1.70 to 1.95 V rail, and
recovers from bursts of column loads with only the 100 pF of on-chip load capacitance. A static pin
selects the slow range (0.05 to 2 mA, standby) or the fast range (0.05 to 10 mA, readout).

The error amplifier is a current-mirror OTA on an nfet_01v8_lvt pair with a cross-coupled PMOS
gain-boost load. It drives the gate (pg) of a segmented pfet_01v8 pass device, a res_high_po divider
returns half of the output to it, and a Miller network from pg to vout (Cc with Rz, and a direct Cd)
splits the poles. Two added tail transistors close positive-feedback loops that carry a fraction of
a microampere at balance. A follower holds each sensing node about 0.1 V below the gate voltage at
which its tail carries 1 uA, from a replica of the added tail biased from ibn. Once one side of the
amplifier carries more than 1.5 times the other side's current, that side's sensing diode conducts,
the tail current regenerates, and the amplifier pushes or pulls extra current at pg until the loop's
gain falls or a series limit caps it. The preload's switch ramps over some 100 ns when the range
changes. The fast range adds a 30 uA preload at vout, which keeps the pass device out of deep weak
inversion, and raises the amplifier's bias by 1.75.

::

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

Pins
----

.. list-table:: Pins
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vin
     - supply
     - 1.70 to 1.95 V input rail
   * - vout
     - output
     - 1.400 V, 0.05 to 2 mA (slow) or 10 mA (fast)
   * - gnd
     - supply
     - ground and substrate
   * - vref
     - input
     - 0.700 V reference, high impedance
   * - ibias
     - input
     - 1.00 uA bias current, sunk into an NMOS diode
   * - range
     - input
     - 0 V selects slow, vin selects fast; static, changed only between modes

Operating conditions
--------------------

.. list-table:: Operating conditions
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Input supply, vin
     - 1.70
     - 1.80
     - 1.95
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Load current, slow range
     - 0.05
     -
     - 2
     - mA
   * - Load current, fast range
     - 0.05
     -
     - 10
     - mA
   * - Reference, vref
     -
     - 0.700
     -
     - V
   * - Bias current sunk at ibias
     -
     - 1.00
     -
     - uA
   * - Load capacitance at vout, on chip
     -
     - 100
     -
     - pF

Every testbench drives vref from 0.700 V through 10 kOhm with 1 pF at the pin, ibias from 1.00 uA
with 10 MOhm and 1 pF in parallel, vin through 0.1 Ohm and range through 1 kOhm. The load
capacitance is a cap_mim_m3_1 of 100 pF. The range pin is static and is changed only between modes
(0 V selects the slow range, vin the fast range).

The specification's limits set four corners. Sign-off runs each row at all four unless the row names
fewer, and a row with samples over 30 fixed-seed mismatch samples.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - vin
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.70 V
     - -20 C
     - high
   * - ss_hot
     - ss
     - 1.70 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.95 V
     - -20 C
     - low

Electrical characteristics
--------------------------

Every figure below is from ``signoff run signoff/ldo.toml`` with ldo_ea and ldo_miller extracted
from their layout (capacitance only) and ldo_bias, ldo_pass and ldo_divider from their schematic
netlists with the estimated wire loads between blocks, which the tables call the extracted core. The
sign-off report marks these rows as met on the schematic, because three leaves have no layout. Min
and Max span every corner, condition and mismatch sample of a row, Typ is the worst value at tt, and
Worst at names the condition of the value that the row is judged on. A row with a statistic over its
samples (3 sigma about the mean, or sigma) lists the statistic in place of the samples. Stretch rows
gate nothing.

``signoff run signoff/ldo.toml`` ends with SIGNOFF OPEN, so every check that it fails stands in
signoff/pending (see Not met). ``signoff run signoff/core.toml`` ends with SIGNOFF PASS.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Worst at
     - Status
     - From
   * - Output, lowest over loads, supply and range
     - 1.3938
     - 1.3955
     - 1.4022
     - V
     - at least 1.365 V
     - ss_cold fast 1.70 V
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output, highest over loads, supply and range
     - 1.3979
     - 1.4055
     - 1.4066
     - V
     - at most 1.435 V
     - ss_hot slow 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output, mean and 3 sigma of mismatch
     - 1.3806
     - 1.4221
     - 1.4221
     - V
     - 1.365 to 1.435 V
     - tt slow, 3sigma of 30 samples
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output mismatch sigma, bounded through the goal vout_total_error
     - 0.0062433
     - 0.0069267
     - 0.0069267
     - V
     - at most 0.0117 V
     - tt slow, sigma of 30 samples
     - met (stretch)
     - signoff run signoff/ldo.toml, extracted core
   * - Main loop phase margin, 0.05 mA to full load
     - 83.24
     - 83.584
     - 89.203
     - deg
     - at least 45 deg
     - ff_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Pull-down positive-feedback loop gain, below unity
     - 0.020744
     - 0.028635
     - 0.034763
     - V/V
     - at most 0.999 V/V
     - ss_cold fast
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Push-up positive-feedback loop gain, below unity
     - 0.01321
     - 0.019891
     - 0.024732
     - V/V
     - at most 0.999 V/V
     - ff_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Cross-coupled load loop gain, below unity
     - 0.048416
     - 0.056653
     - 0.06546
     - V/V
     - at most 0.999 V/V
     - ss_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Start-up, input ramp to output within 1.400 V +-35 mV
     - 8.145
     - 10.035
     - 10.125
     - us
     - at most 50 us
     - ss_hot slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast range, 0.5 to 10 mA in 100 ns, undershoot
     - 107.28
     - 135.03
     - 168.56
     - mV
     - at most 250 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast range, 10 to 0.5 mA in 100 ns, overshoot
     - 81.373
     - 105.81
     - 122.62
     - mV
     - at most 250 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Slow range, 0.05 to 2 mA in 1 us, undershoot
     - 52.307
     - 67.018
     - 80.1
     - mV
     - at most 200 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Slow range, 2 to 0.05 mA in 1 us, overshoot
     - 58.901
     - 69.882
     - 78.711
     - mV
     - at most 200 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output change, input 1.95 to 1.70 V at full load
     - 3.363
     - 3.476
     - 3.511
     - mV
     - at most 10 mV
     - ff_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output noise 100 Hz to 1 MHz, fast range at 10 mA
     - 96.289
     - 105.2
     - 112.64
     - uV
     - at most 200 uV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Ground current with bias, slow range, 0.05 mA load
     - 16.436
     - 16.436
     - 16.436
     - uA
     - at most 25 uA
     - tt slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Ground current with bias, fast range, 0.05 mA load
     - 51.011
     - 51.011
     - 51.011
     - uA
     - at most 80 uA
     - tt fast
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Whole circuit through its use case, worst settled error
     - 4.48
     - 4.48
     - 4.48
     - mV
     - at most 35 mV
     - tt
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Whole circuit through its use case, worst settled error
     - 4.48
     - 4.48
     - 6.245
     - mV
     - at most 35 mV
     - ss_cold
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Model fast-range undershoot against transistors
     - 2.6
     - 3.432
     - 3.889
     - %
     - at most 20 %
     - ff_cold
     - met
     - signoff run signoff/ldo.toml, model
   * - Supply rejection at 100 kHz, full load
     - 13.802
     - 15.892
     - 21.695
     - dB
     - at least 20 dB
     - ss_hot slow
     - missed (stretch)
     - signoff run signoff/ldo.toml, extracted core
   * - Fast step, recovery to within 1% of the output
     - 0.447
     - 0.579
     - 0.779
     - us
     - at most 2 us
     - ss_hot
     - met (stretch)
     - signoff run signoff/ldo.toml, extracted core

.. list-table:: Rows of the design reviews
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Worst at
     - Status
     - From
   * - Start-up with reference and bias 20 us after the input ramp
     - 25.435
     - 26.075
     - 26.475
     - us
     - at most 50 us
     - ss_hot slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Pull-down positive-feedback loop gain over mismatch
     - 0.0066733
     - 0.091729
     - 0.091729
     - V/V
     - at most 0.999 V/V
     - tt fast sample 12
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Push-up positive-feedback loop gain over mismatch
     - 0.0088658
     - 0.32306
     - 0.32306
     - V/V
     - at most 0.999 V/V
     - tt slow sample 7
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast range undershoot over mismatch
     - 129.4
     - 140.19
     - 140.19
     - mV
     - at most 250 mV
     - tt sample 16
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast range overshoot over mismatch
     - 89.121
     - 131.99
     - 131.99
     - mV
     - at most 250 mV
     - tt sample 17
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast range undershoot over mismatch, slow silicon hot
     - 160.97
     -
     - 175.31
     - mV
     - at most 250 mV
     - ss_hot 1.70 V sample 9
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast range overshoot over mismatch, slow silicon hot
     - 91.177
     -
     - 172.6
     - mV
     - at most 250 mV
     - ss_hot 1.95 V sample 16
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Model fast-range overshoot against transistors
     - 2.61
     - 5
     - 12
     - %
     - at most 20 %
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, model
   * - Ground current 5 us after the column burst, above idle
     - 0
     - 0
     - 0.0001
     - uA
     - at most 3 uA
     - ff_cold
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast range undershoot, slow silicon at 1.95 V
     - 113.61
     -
     - 168.05
     - mV
     - at most 250 mV
     - ss_hot 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast range overshoot, slow silicon at 1.95 V
     - 80.443
     -
     - 111.49
     - mV
     - at most 250 mV
     - ss_hot 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Slow range undershoot, slow silicon at 1.95 V
     - 53.45
     -
     - 80.732
     - mV
     - at most 200 mV
     - ss_hot 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Slow range overshoot, slow silicon at 1.95 V
     - 56.182
     -
     - 75.903
     - mV
     - at most 200 mV
     - ss_hot 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Push current at pg 20 ns after a 50 mV input step, fast range
     - 3.8327
     -
     - 3.8327
     - uA
     - at least 100 uA
     - ss_hot fast
     - missed, pending
     - signoff run signoff/ldo.toml, extracted core
   * - Push current at pg 200 ns after a 50 mV input step, slow range
     - 17.655
     -
     - 17.655
     - uA
     - at least 10 uA
     - ss_hot slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Pull current at pg 20 ns after a 50 mV input step, fast range
     - 3.4132
     -
     - 3.4132
     - uA
     - at least 100 uA
     - ss_hot fast
     - missed, pending
     - signoff run signoff/ldo.toml, extracted core
   * - Pull current at pg 200 ns after a 50 mV input step, slow range
     - 16.872
     -
     - 16.872
     - uA
     - at least 10 uA
     - ss_hot slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Push current at pg 200 ns after a 50 mV input step, slow range, ff at 1.70 V
     - 12.301
     -
     - 12.887
     - uA
     - at least 10 uA
     - ff_cold slow -20 C 1.70 V
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Pull current at pg 200 ns after a 50 mV input step, slow range, ff at 1.70 V
     - 11.663
     -
     - 12.106
     - uA
     - at least 10 uA
     - ff_cold slow -20 C 1.70 V
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Tail node voltage at the peak tail current after a 50 mV input step, both ranges
     - 0.1044
     - 0.16891
     - 0.19721
     - V
     - at least 0.15 V
     - ss_cold fast
     - missed, pending
     - signoff run signoff/ldo.toml, extracted core
   * - Output ripple over the last 2 us after each fast range load step
     - 1.1e-06
     - 0.0001301
     - 0.003245
     - mV
     - at most 1 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output ripple over the last 2 us after each slow range load step
     - 0
     - 1.3e-05
     - 0.000597
     - mV
     - at most 1 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output ripple over the last 2 us after start-up
     - 0
     - 6e-08
     - 1e-06
     - mV
     - at most 1 mV
     - ss_hot fast
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output ripple over the last 2 us after start-up with reference and bias 20 us late
     - 0
     - 8e-08
     - 1e-06
     - mV
     - at most 1 mV
     - ss_cold fast
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output ripple over the last 2 us of each settled window of the use case
     - 2.1e-06
     - 3e-06
     - 1.5e-05
     - mV
     - at most 1 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Whole amplifier tail over the fixed tail at balance
     - 1.032
     - 1.0432
     - 1.0532
     - A/A
     - at most 4 A/A
     - ff_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Whole amplifier tail over the fixed tail at balance, over mismatch
     - 1.0193
     - 1.323
     - 1.323
     - A/A
     - at most 4 A/A
     - tt slow sample 7
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Firings of either added tail that start after a fast load edge's ramp
     - 0
     - 0
     - 0
     - firings
     - at most 0 firings
     - tt
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Firings of either added tail that start after a slow load edge's ramp
     - 0
     - 0
     - 0
     - firings
     - at most 0 firings
     - tt
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Lag from fb passing a tail's static threshold to that tail carrying 1 uA, fast load step
     - 15.414
     - 17.909
     - 20.636
     - ns
     - at most 10 ns
     - ss_hot
     - missed, pending
     - signoff run signoff/ldo.toml, extracted core
   * - Lag from fb passing a tail's static threshold to that tail carrying 1 uA, fast load step, over mismatch on slow silicon hot
     - 15.952
     -
     - 22.868
     - ns
     - at most 10 ns
     - ss_hot 1.70 V sample 14
     - missed, pending
     - signoff run signoff/ldo.toml, extracted core
   * - Output ripple over the last 2 us after each range change at 0.05 mA
     - 1.1523e-06
     - 1.1523e-06
     - 1.5293e-05
     - mV
     - at most 1 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Firings of either added tail after each range change at 0.05 mA
     - 0
     - 0
     - 0
     - firings
     - at most 0 firings
     - tt
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Pull sensing node at balance, below the gate voltage at which the pull tail carries 1 uA, both ranges
     - 0.068876
     - 0.084729
     - 0.12982
     - V
     - 0.05 to 0.2 V
     - ff_cold fast
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Push sensing node at balance, below the gate voltage at which the push tail carries 1 uA, both ranges
     - 0.070411
     - 0.08801
     - 0.13218
     - V
     - 0.05 to 0.2 V
     - ff_cold fast
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Pull sensing node at balance below its tail's 1 uA gate voltage, over mismatch, both ranges
     - 0.052354
     - 0.052354
     - 0.14892
     - V
     - 0.05 to 0.2 V
     - tt fast sample 8
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Push sensing node at balance below its tail's 1 uA gate voltage, over mismatch, both ranges
     - 0.050905
     - 0.050905
     - 0.13789
     - V
     - 0.05 to 0.2 V
     - tt fast sample 18
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast undershoot of a copy without the loops at equal supply, less the design's, over the copy's
     - 3.121
     - 6.46
     - 10.94
     - %
     - at least 20 %
     - ff_cold
     - missed, pending
     - signoff run signoff/ldo.toml, extracted core
   * - Fast overshoot of a copy without the loops at equal supply, less the design's, over the copy's
     - 26.02
     - 37.8
     - 44.8
     - %
     - at least 20 %
     - ff_cold
     - met
     - signoff run signoff/ldo.toml, extracted core

The output error goal, the larger offset of the output from 1.400 V plus 3 sigma of mismatch,
reaches 27.3 mV against 35 mV (pass, signoff run signoff/ldo.toml, extracted core).

The drawn core has its own rows, each on one extracted cell at the four corners (``signoff run
signoff/core.toml``).

.. list-table:: Rows of the drawn core
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Worst at
     - Status
     - From
   * - Direct capacitor from pg to vout
     - 1.3879
     - 1.5605
     - 1.7434
     - pF
     - 1 to 2 pF
     - ss_cold
     - met
     - signoff run signoff/core.toml, extracted
   * - Input pair V_DS at balance, in both ranges
     - 0.75902
     - 0.96743
     - 1.1666
     - V
     - at least 0.2 V
     - ss_cold fast
     - met
     - signoff run signoff/core.toml, extracted

Layout
------

The drawn core is ldo_ea with ldo_miller, drawn in Magic by layout/core.tcl with the PDK's device
generators. ``signoff run signoff/core.toml`` runs DRC (Magic and KLayout), LVS against the xschem
netlists with netgen, and extraction of capacitance.

.. list-table:: Drawn core (signoff run signoff/core.toml, extracted)
   :header-rows: 1

   * - Cell
     - Area (um2)
     - DRC
     - LVS
     - Wiring capacitance (fF)
   * - ldo_miller
     - 4885
     - no violation (pass)
     - 9 devices and 3 ports match (pass)
     - 394
   * - ldo_ea
     - 2621
     - no violation (pass)
     - 36 devices and 6 ports match (pass)
     - 241

.. figure:: core_layout.png

   ldo_ea as drawn, from the GDS that ``make extracted`` writes (layout/picture.py in KLayout). The
   pfets share the n-well on vin at the top, the input pair is the row of tall fingers on the left
   (A A B B B B A A with a dummy at each end), the added tails and their series limits stand under
   the sensing diodes on the right, and the fixed tail and the ibn diode are the two rows at the
   bottom.

Typical characteristics
-----------------------

The plots are from copies of the sign-off testbenches that ``make datasheet`` runs with ldo_ea and
ldo_miller extracted from their layout, as ``make sim VIEW=extracted`` runs them, at tt unless a
corner is named. Each copy adds only wrdata lines to its control block, so it prints the same
figures as the testbench, and the captions quote them.

.. figure:: load_step.png

   Fast-range load step, 0.5 to 10 mA and back with 100 ns edges, at the four corners
   (benches/step_fast.sp, make datasheet, extracted core). Undershoot / overshoot: tt 135.0 / 105.8
   mV, ss_cold 114.5 / 81.4 mV, ss_hot 168.6 / 122.6 mV, ff_cold 107.3 / 104.8 mV.

.. figure:: loop_gain.png

   Main loop gain and phase at the fb break in the fast range, at 0.05 and 10 mA, tt
   (benches/stb.sp, make datasheet, extracted core). The phase margin is 88.1 deg at 0.05 mA and
   127.0 deg at 10 mA, and the lowest over the six loads of the run is 88.1 deg.

.. figure:: supply_rejection.png

   Supply rejection at full load, tt (benches/psrr.sp, make datasheet, extracted core). At 100 kHz
   it is 15.9 dB in the slow range at 2 mA and 19.7 dB in the fast range at 10 mA.

.. figure:: output_noise.png

   Output noise density in the fast range at 10 mA, tt, with the reference source's 10 kOhm included
   (benches/noise.sp, make datasheet, extracted core). The noise from 100 Hz to 1 MHz is 105.2
   uVrms.

.. figure:: startup.png

   Start-up as vin ramps from 0 to 1.80 V in 10 us from 1 us, in the fast range at 0.05 mA and with
   a 10 mA resistive load, tt (benches/startup.sp, make datasheet, extracted core). The output stays
   within 1.400 V +-35 mV from 9.0 us after the ramp starts, and its highest value is 1.484 V while
   vout follows vin up.

Comparison without the positive-feedback devices
------------------------------------------------

``make compare`` runs the fast step at the four corners on the schematic netlists of the design and
of two copies of ldo_ea. The first copy lacks every element with a terminal on a net that serves
only the loops (the sensing and gate nets of both tails, their series limits, the side_a copy and
any clamp net). The second has its fixed tail scaled until ldo_ea draws the design's supply current
from vin at rest in the fast range at 0.5 mA. The design's undershoot is 5 to 15% below that of the
plain amplifier at equal supply, and its overshoot 24 to 53% below.

.. list-table:: Fast step, 0.5 to 10 mA in 100 ns (make compare, schematic)
   :header-rows: 1

   * - Corner
     - Figure
     - Design
     - Without the loops
     - Without the loops, equal supply
   * - tt (1.80 V, 27 C, passives typical)
     - fixed tail width (times drawn)
     - 1.00
     - 1.00
     - 1.24
   * -
     - ldo_ea supply at rest (uA)
     - 15.01
     - 11.52
     - 15.00
   * -
     - undershoot (mV)
     - 127.4
     - 166.7
     - 140.6
   * -
     - overshoot (mV)
     - 102.8
     - 185.2
     - 166.9
   * -
     - recovery (us)
     - 0.56
     - 0.78
     - 0.65
   * - ss_cold (1.70 V, -20 C, passives high)
     - fixed tail width (times drawn)
     - 1.00
     - 1.00
     - 1.21
   * -
     - ldo_ea supply at rest (uA)
     - 14.62
     - 11.33
     - 14.61
   * -
     - undershoot (mV)
     - 106.2
     - 148.3
     - 124.7
   * -
     - overshoot (mV)
     - 86.2
     - 161.2
     - 144.3
   * -
     - recovery (us)
     - 0.55
     - 0.78
     - 0.66
   * - ss_hot (1.70 V, 85 C, passives high)
     - fixed tail width (times drawn)
     - 1.00
     - 1.00
     - 1.22
   * -
     - ldo_ea supply at rest (uA)
     - 14.99
     - 11.59
     - 14.99
   * -
     - undershoot (mV)
     - 156.2
     - 208.9
     - 181.2
   * -
     - overshoot (mV)
     - 94.3
     - 216.5
     - 198.8
   * -
     - recovery (us)
     - 0.74
     - 1.05
     - 0.89
   * - ff_cold (1.95 V, -20 C, passives low)
     - fixed tail width (times drawn)
     - 1.00
     - 1.00
     - 1.26
   * -
     - ldo_ea supply at rest (uA)
     - 15.10
     - 11.44
     - 15.09
   * -
     - undershoot (mV)
     - 102.6
     - 132.1
     - 107.6
   * -
     - overshoot (mV)
     - 104.9
     - 155.3
     - 138.8
   * -
     - recovery (us)
     - 0.43
     - 0.58
     - 0.49

Behavioural model
-----------------

The real-number SystemVerilog model runs in Verilator. Its amplifier (the class-A stage and both
added tails), pass device, passives and ground current are fitted from block simulations at each
corner, and the model bench of ``signoff run signoff/ldo.toml`` compares its fast-range undershoot
and overshoot with those of the extracted core at each corner.

.. list-table:: Model undershoot and overshoot against the transistors (signoff run signoff/ldo.toml, model and extracted core)
   :header-rows: 1

   * - Corner
     - Undershoot error (%)
     - Overshoot error (%)
     - Limit
   * - tt
     - 3.4
     - 5.0
     - at most 20 %
   * - ss_cold
     - 2.8
     - 2.6
     - at most 20 %
   * - ss_hot
     - 2.6
     - 12.0
     - at most 20 %
   * - ff_cold
     - 3.9
     - 6.0
     - at most 20 %

At tt, ``make model CORNER=tt`` gives an undershoot of 130.4 mV for the model and 135.0 mV for the
transistors, an error of 3.4%, and an overshoot of 100.5 mV against the transistors' 105.8 mV, an
error of 5.0%. Both are held to 20%.

.. figure:: model_step.png

   Fast-range load step at tt, model against transistors (make model CORNER=tt).

The model also records a readout of 1000 column pulses of 1 us every 4 us, which is too long for a
transistor run in CI. The deepest dip is 130.4 mV, and the worst settled error 6.99 mV (make model
CORNER=tt, model).

.. figure:: readout.png

   Dip of vout at each pulse of the readout record, tt (make model CORNER=tt, model).

.. list-table:: Fitted parameters at tt (make model CORNER=tt)
   :header-rows: 1

   * - Parameter
     - Value
   * - amp_gm_slow_us
     - 64.103
   * - amp_gain_slow_vv
     - 148.89
   * - amp_pole_slow_mhz
     - 18.062
   * - amp_cin_slow_pf
     - 0.26974
   * - amp_cout_slow_pf
     - 0.010656
   * - amp_offset_slow_mv
     - 0.0613
   * - class_a_push_slow_ua
     - 3.6913
   * - class_a_pull_slow_ua
     - 3.5364
   * - push_rise_slow_ns
     - 1.6929
   * - push_seed_slow_na
     - 2.1238
   * - push_fall_slow_ns
     - 0.12744
   * - pull_rise_slow_ns
     - 1.6918
   * - pull_seed_slow_na
     - 0.77863
   * - pull_fall_slow_ns
     - 0.05
   * - ground_current_slow_ua
     - 16.488
   * - preload_current_slow_ua
     - 1.7222e-06
   * - amp_gm_fast_us
     - 102.04
   * - amp_gain_fast_vv
     - 159.63
   * - amp_pole_fast_mhz
     - 25.615
   * - amp_cin_fast_pf
     - 0.27847
   * - amp_cout_fast_pf
     - 0.010629
   * - amp_offset_fast_mv
     - -0.5105
   * - class_a_push_fast_ua
     - 6.3435
   * - class_a_pull_fast_ua
     - 5.9731
   * - push_rise_fast_ns
     - 1.1984
   * - push_seed_fast_na
     - 9.2338
   * - push_fall_fast_ns
     - 0.34736
   * - pull_rise_fast_ns
     - 1.2387
   * - pull_seed_fast_na
     - 4.3041
   * - pull_fall_fast_ns
     - 0.05
   * - ground_current_fast_ua
     - 51.092
   * - preload_current_fast_ua
     - 27.672
   * - amp_hold_v
     - 1
   * - miller_cc_pf
     - 5.7644
   * - miller_cd_pf
     - 1.5605
   * - miller_rz_kohm
     - 18.016
   * - divider_top_kohm
     - 175.06
   * - divider_bottom_kohm
     - 175.06
   * - divider_cff_pf
     - 0.97911
   * - divider_cout_pf
     - 0.059294
   * - divider_cfb_pf
     - 0.10365
   * - load_cap_pf
     - 101.2
   * - wire_pg_pf
     - 0.04
   * - wire_vout_pf
     - 0.06
   * - wire_fb_pf
     - 0.015

Behaviour outside the specification
-----------------------------------

``make outside`` runs the whole circuit through cases that the specification leaves open and records
each in doc/outside.csv: the output during the case, its peak, the output after normal conditions
return, and whether it recovers. A hazard is an output above the specification's 1.435 V. In the
case startup (normal start-up from the input ramp, tt) vout reaches 1.481 V, above the 1.435 V upper
limit of the output. In the case vref_before_vin (reference at 0.700 V for 19 us before the input
ramp begins, tt) vout reaches 1.481 V, above the 1.435 V upper limit of the output. In the case
range_floating (range pin left open until 40 us then driven to vin, tt) vout reaches 1.518 V, above
the 1.435 V upper limit of the output.

.. list-table:: Cases outside the specification (make outside)
   :header-rows: 1

   * - Case
     - Condition
     - Corner
     - vout during (V)
     - vout peak (V)
     - vout after (V)
     - Recovers
     - Hazard
   * - startup
     - normal start-up from the input ramp
     - tt
     - 1.423
     - 1.481
     - 1.404
     - yes
     - vout peaks at 1.481 V at 9.3 us above the 1.435 V top of the output window
   * - ibias_absent
     - no bias current until 40 us then 1.00 uA
     - tt
     - 1.259
     - 1.405
     - 1.404
     - yes
     - none
   * - vref_zero
     - reference at 0 V until 40 us then 0.700 V
     - tt
     - 0.406
     - 1.404
     - 1.404
     - yes
     - none
   * - vref_before_vin
     - reference at 0.700 V for 19 us before the input ramp begins
     - tt
     - 0.000
     - 1.481
     - 1.404
     - yes
     - vout peaks at 1.481 V at 28.3 us above the 1.435 V top of the output window
   * - range_floating
     - range pin left open until 40 us then driven to vin
     - tt
     - 1.405
     - 1.518
     - 1.404
     - yes
     - vout peaks at 1.518 V at 9.5 us above the 1.435 V top of the output window

Not met
-------

These rows and parts are not met or not built. Each pending item stands in signoff/pending with its
reason, and a row's figure is its worst value in the last sign-off report.

.. list-table:: Not met
   :header-rows: 1

   * - Item
     - Figure reached
     - Limit
     - Reason
   * - Supply rejection at 100 kHz, full load
     - 13.802 dB at ss_hot slow
     - at least 20 dB
     - stretch row, gates nothing
   * - Push current at pg 20 ns after a 50 mV input step, fast range
     - 3.8327 uA at ss_hot fast
     - at least 100 uA
     - 3.83 uA at pg 20 ns after a 50 mV step at ss_hot (extracted core), against 100 uA, after four recorded attempts (design notes); the sense copies follow the side nodes, so a tail carries 1 uA some 15 ns after fb passes its threshold and then needs about 10 ns more to regenerate
   * - Pull current at pg 20 ns after a 50 mV input step, fast range
     - 3.4132 uA at ss_hot fast
     - at least 100 uA
     - 3.41 uA at pg 20 ns after a 50 mV step at ss_hot (extracted core), against 100 uA; same cause as tail_push_fast
   * - Tail node voltage at the peak tail current after a 50 mV input step, both ranges
     - 0.1044 V at ss_cold fast
     - at least 0.15 V
     - 0.104 V at ss_cold in the fast range on the extracted core (block_ea), against 0.15 V, after five recorded attempts (design notes): the tails' larger peak draws the tail node lower, and narrower limits let a burst fire after the ramp
   * - Lag from fb passing a tail's static threshold to that tail carrying 1 uA, fast load step
     - 20.636 ns at ss_hot
     - at most 10 ns
     - 20.6 ns at ss_hot on the extracted core, against 10 ns, after one recorded attempt (design notes): the sense copies follow the side nodes, whose time constant the clamp does not shorten
   * - Lag from fb passing a tail's static threshold to that tail carrying 1 uA, fast load step, over mismatch on slow silicon hot
     - 22.868 ns at ss_hot 1.70 V sample 14
     - at most 10 ns
     - 16.0 to 22.9 ns over 30 samples at 1.70 and 1.95 V at ss_hot (extracted core), against 10 ns; same cause as tail_lag_fast
   * - Fast undershoot of a copy without the loops at equal supply, less the design's, over the copy's
     - 3.121 % at ff_cold
     - at least 20 %
     - 3.1% at ff_cold and up to 10.9% at the other corners (extracted core), against 20%, after one recorded attempt (design notes): a fixed tail of three times ibn gave 19.6% at ss_hot on the schematic but let a burst fire after the ramp
   * - leaves_drawn
     -
     -
     - ldo_pass (with the gnd port and p-tap ring of the design review's TR-5), ldo_divider and ldo_bias are simulated from their schematic netlists and not yet drawn in Magic, as the architecture's Layout section asks
