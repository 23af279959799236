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

Every figure below is from ``signoff run signoff/ldo.toml`` with every leaf extracted from its
layout by Magic (capacitance only), each transistor's parallel fingers joined into one instance by
scripts/fingers.tcl, and the wire loads between the blocks estimated in spice/ldo_loop.spice (40 fF
on pg, 15 fF on ibn, vref and fb, 60 fF on vout and 0.15 Ohm on each rail), since no top cell joins
the leaves yet. The tables call this view the extracted leaves. Min and Max span every corner,
condition and mismatch sample of a row, Typ is the worst value at tt, and Worst at names the
condition of the value that the row is judged on. A row with a statistic over its samples (3 sigma
about the mean, or sigma) lists the statistic in place of the samples. Stretch rows gate nothing.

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
     - 1.3956
     - 1.4022
     - V
     - at least 1.365 V
     - ss_cold fast 1.70 V
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output, highest over loads, supply and range
     - 1.3979
     - 1.4055
     - 1.4065
     - V
     - at most 1.435 V
     - ss_hot slow 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output, mean and 3 sigma of mismatch
     - 1.3822
     - 1.4207
     - 1.4207
     - V
     - 1.365 to 1.435 V
     - tt slow, 3sigma of 30 samples
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output mismatch sigma, bounded through the goal vout_total_error
     - 0.0058632
     - 0.0064106
     - 0.0064106
     - V
     - at most 0.0117 V
     - tt slow, sigma of 30 samples
     - met (stretch)
     - signoff run signoff/ldo.toml, extracted leaves
   * - Main loop phase margin, 0.05 mA to full load
     - 83.083
     - 83.372
     - 88.428
     - deg
     - at least 45 deg
     - ff_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Pull-down positive-feedback loop gain, below unity
     - 0.020756
     - 0.028585
     - 0.03473
     - V/V
     - at most 0.999 V/V
     - ss_cold fast
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Push-up positive-feedback loop gain, below unity
     - 0.0132
     - 0.019892
     - 0.024772
     - V/V
     - at most 0.999 V/V
     - ff_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Cross-coupled load loop gain, below unity
     - 0.048385
     - 0.05664
     - 0.065491
     - V/V
     - at most 0.999 V/V
     - ss_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Start-up, input ramp to output within 1.400 V +-35 mV
     - 8.105
     - 10.035
     - 10.125
     - us
     - at most 50 us
     - ss_hot slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast range, 0.5 to 10 mA in 100 ns, undershoot
     - 109.08
     - 137.31
     - 171.41
     - mV
     - at most 250 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast range, 10 to 0.5 mA in 100 ns, overshoot
     - 81.338
     - 106.2
     - 123.51
     - mV
     - at most 250 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Slow range, 0.05 to 2 mA in 1 us, undershoot
     - 53.061
     - 67.95
     - 80.287
     - mV
     - at most 200 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Slow range, 2 to 0.05 mA in 1 us, overshoot
     - 59.204
     - 70.309
     - 79.036
     - mV
     - at most 200 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output change, input 1.95 to 1.70 V at full load
     - 3.359
     - 3.476
     - 3.51
     - mV
     - at most 10 mV
     - ff_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output noise 100 Hz to 1 MHz, fast range at 10 mA
     - 95.925
     - 104.79
     - 112.23
     - uV
     - at most 200 uV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Ground current with bias, slow range, 0.05 mA load
     - 16.436
     - 16.436
     - 16.436
     - uA
     - at most 25 uA
     - tt slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Ground current with bias, fast range, 0.05 mA load
     - 51.018
     - 51.018
     - 51.018
     - uA
     - at most 80 uA
     - tt fast
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Whole circuit through its use case, worst settled error
     - 4.44
     - 4.44
     - 4.44
     - mV
     - at most 35 mV
     - tt
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Whole circuit through its use case, worst settled error
     - 4.44
     - 4.44
     - 6.229
     - mV
     - at most 35 mV
     - ss_cold
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Model fast-range undershoot against transistors
     - 2.477
     - 3.303
     - 3.832
     - %
     - at most 20 %
     - ff_cold
     - met
     - signoff run signoff/ldo.toml, model
   * - Supply rejection at 100 kHz, full load
     - 13.751
     - 15.828
     - 21.615
     - dB
     - at least 20 dB
     - ss_hot slow
     - missed (stretch)
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast step, recovery to within 1% of the output
     - 0.447
     - 0.581
     - 0.779
     - us
     - at most 2 us
     - ss_hot
     - met (stretch)
     - signoff run signoff/ldo.toml, extracted leaves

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
     - 25.585
     - 26.215
     - 26.615
     - us
     - at most 50 us
     - ss_hot slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Pull-down positive-feedback loop gain over mismatch
     - 0.010222
     - 0.067824
     - 0.067824
     - V/V
     - at most 0.999 V/V
     - tt fast sample 29
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Push-up positive-feedback loop gain over mismatch
     - 0.0091479
     - 0.10926
     - 0.10926
     - V/V
     - at most 0.999 V/V
     - tt slow sample 17
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast range undershoot over mismatch
     - 131.12
     - 143.52
     - 143.52
     - mV
     - at most 250 mV
     - tt sample 27
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast range overshoot over mismatch
     - 83.22
     - 139.94
     - 139.94
     - mV
     - at most 250 mV
     - tt sample 4
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast range undershoot over mismatch, slow silicon hot
     - 164.01
     -
     - 179.36
     - mV
     - at most 250 mV
     - ss_hot 1.70 V sample 27
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast range overshoot over mismatch, slow silicon hot
     - 95.601
     -
     - 177.08
     - mV
     - at most 250 mV
     - ss_hot 1.95 V sample 9
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Model fast-range overshoot against transistors
     - 1.835
     - 4.755
     - 12.06
     - %
     - at most 20 %
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, model
   * - Ground current 5 us after the column burst, above idle
     - -0.0001
     - 1e-07
     - 1e-07
     - uA
     - at most 3 uA
     - tt
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast range undershoot, slow silicon at 1.95 V
     - 115.41
     -
     - 170.97
     - mV
     - at most 250 mV
     - ss_hot 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast range overshoot, slow silicon at 1.95 V
     - 80.216
     -
     - 112.35
     - mV
     - at most 250 mV
     - ss_hot 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Slow range undershoot, slow silicon at 1.95 V
     - 54.153
     -
     - 81.278
     - mV
     - at most 200 mV
     - ss_hot 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Slow range overshoot, slow silicon at 1.95 V
     - 56.484
     -
     - 76.232
     - mV
     - at most 200 mV
     - ss_hot 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Push current at pg 20 ns after a 50 mV input step, fast range
     - 3.8327
     -
     - 3.8327
     - uA
     - at least 100 uA
     - ss_hot fast
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves
   * - Push current at pg 200 ns after a 50 mV input step, slow range
     - 17.655
     -
     - 17.655
     - uA
     - at least 10 uA
     - ss_hot slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Pull current at pg 20 ns after a 50 mV input step, fast range
     - 3.4132
     -
     - 3.4132
     - uA
     - at least 100 uA
     - ss_hot fast
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves
   * - Pull current at pg 200 ns after a 50 mV input step, slow range
     - 16.872
     -
     - 16.872
     - uA
     - at least 10 uA
     - ss_hot slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Push current at pg 200 ns after a 50 mV input step, slow range, ff at 1.70 V
     - 12.301
     -
     - 12.887
     - uA
     - at least 10 uA
     - ff_cold slow -20 C 1.70 V
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Pull current at pg 200 ns after a 50 mV input step, slow range, ff at 1.70 V
     - 11.663
     -
     - 12.106
     - uA
     - at least 10 uA
     - ff_cold slow -20 C 1.70 V
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Tail node voltage at the peak tail current after a 50 mV input step, both ranges
     - 0.1044
     - 0.16891
     - 0.19721
     - V
     - at least 0.15 V
     - ss_cold fast
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output ripple over the last 2 us after each fast range load step
     - 1e-05
     - 0.0001614
     - 0.003672
     - mV
     - at most 1 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output ripple over the last 2 us after each slow range load step
     - 1e-06
     - 1.6e-05
     - 0.000696
     - mV
     - at most 1 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output ripple over the last 2 us after start-up
     - 0
     - 5e-08
     - 1e-06
     - mV
     - at most 1 mV
     - ff_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output ripple over the last 2 us after start-up with reference and bias 20 us late
     - 0
     - 2.1e-07
     - 1e-06
     - mV
     - at most 1 mV
     - ss_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output ripple over the last 2 us of each settled window of the use case
     - 7.2e-06
     - 9e-06
     - 1.6e-05
     - mV
     - at most 1 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Whole amplifier tail over the fixed tail at balance
     - 1.032
     - 1.0432
     - 1.0532
     - A/A
     - at most 4 A/A
     - ff_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Whole amplifier tail over the fixed tail at balance, over mismatch
     - 1.0242
     - 1.1205
     - 1.1205
     - A/A
     - at most 4 A/A
     - tt slow sample 27
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Firings of either added tail that start after a fast load edge's ramp
     - 0
     - 0
     - 0
     - firings
     - at most 0 firings
     - tt
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Firings of either added tail that start after a slow load edge's ramp
     - 0
     - 0
     - 0
     - firings
     - at most 0 firings
     - tt
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Lag from fb passing a tail's static threshold to that tail carrying 1 uA, fast load step
     - 15.377
     - 17.837
     - 20.547
     - ns
     - at most 10 ns
     - ss_hot
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves
   * - Lag from fb passing a tail's static threshold to that tail carrying 1 uA, fast load step, over mismatch on slow silicon hot
     - 16.261
     -
     - 22.577
     - ns
     - at most 10 ns
     - ss_hot 1.70 V sample 16
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output ripple over the last 2 us after each range change at 0.05 mA
     - 7.2725e-06
     - 8.8487e-06
     - 1.5622e-05
     - mV
     - at most 1 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Firings of either added tail after each range change at 0.05 mA
     - 0
     - 0
     - 0
     - firings
     - at most 0 firings
     - tt
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Pull sensing node at balance, below the gate voltage at which the pull tail carries 1 uA, both ranges
     - 0.068876
     - 0.084729
     - 0.12982
     - V
     - 0.05 to 0.2 V
     - ff_cold fast
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Push sensing node at balance, below the gate voltage at which the push tail carries 1 uA, both ranges
     - 0.070411
     - 0.08801
     - 0.13218
     - V
     - 0.05 to 0.2 V
     - ff_cold fast
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Pull sensing node at balance below its tail's 1 uA gate voltage, over mismatch, both ranges
     - 0.0081397
     - 0.0081397
     - 0.13989
     - V
     - 0.05 to 0.2 V
     - tt fast sample 10
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves
   * - Push sensing node at balance below its tail's 1 uA gate voltage, over mismatch, both ranges
     - 0.037476
     - 0.037476
     - 0.13953
     - V
     - 0.05 to 0.2 V
     - tt fast sample 25
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast undershoot of a copy without the loops at equal supply, less the design's, over the copy's
     - 2.313
     - 5.92
     - 10.32
     - %
     - at least 20 %
     - ff_cold
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast overshoot of a copy without the loops at equal supply, less the design's, over the copy's
     - 26.42
     - 38.25
     - 45.38
     - %
     - at least 20 %
     - ff_cold
     - met
     - signoff run signoff/ldo.toml, extracted leaves

The output error goal, the larger offset of the output from 1.400 V plus 3 sigma of mismatch,
reaches 25.8 mV against 35 mV (pass, signoff run signoff/ldo.toml, extracted leaves).

Each drawn leaf has its own rows, on that extracted leaf alone at the four corners (``signoff run
signoff/core.toml``).

.. list-table:: Rows of the drawn leaves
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
   * - Pass device current at V_SD = 0.25 V from a 1.70 V input, pg at 0.35 V
     - 30.918
     -
     - 30.918
     - mA
     - at least 12 mA
     - ss_cold
     - met
     - signoff run signoff/core.toml, extracted
   * - Feedback divider ratio, fb over vout
     - 0.5
     - 0.5
     - 0.5
     - V/V
     - 0.4993 to 0.5007 V/V
     - tt
     - met
     - signoff run signoff/core.toml, extracted
   * - Bias current into the amplifier, in both ranges
     - 1.0848
     - 1.1026
     - 1.9606
     - uA
     - 1 to 2.2 uA
     - ss_cold slow
     - met
     - signoff run signoff/core.toml, extracted
   * - Preload sunk from vout in the fast range
     - 32.518
     - 32.983
     - 33.562
     - uA
     - 30 to 36 uA
     - ff_cold fast
     - met
     - signoff run signoff/core.toml, extracted
   * - Preload left on in the slow range
     - 1.4035e-06
     - 1.7222e-06
     - 9.4143e-06
     - uA
     - at most 0.1 uA
     - ss_hot slow
     - met
     - signoff run signoff/core.toml, extracted

Layout
------

Every leaf is drawn in Magic by its own script in layout/ with the PDK's device generators.
``signoff run signoff/core.toml`` runs DRC (Magic and KLayout), LVS against the xschem netlists with
netgen, and extraction of capacitance.

.. list-table:: Drawn leaves (signoff run signoff/core.toml, extracted)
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
   * - ldo_pass
     - 1303
     - no violation (pass)
     - 16 devices and 4 ports match (pass)
     - 677
   * - ldo_divider
     - 4712
     - no violation (pass)
     - 33 devices and 3 ports match (pass)
     - 127
   * - ldo_bias
     - 3771
     - no violation (pass)
     - 20 devices and 6 ports match (pass)
     - 435

.. list-table:: Area (signoff run signoff/core.toml)
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Share of the budget
   * - ldo_miller
     - 4885
     - 16.3%
   * - ldo_ea
     - 2621
     - 8.7%
   * - ldo_pass
     - 1303
     - 4.3%
   * - ldo_divider
     - 4712
     - 15.7%
   * - ldo_bias
     - 3771
     - 12.6%
   * - Total, against 30000 um2
     - 17292
     - 57.6%

.. figure:: leaves_layout.png

   The five leaves side by side at one scale, from the GDS that ``make extracted`` writes
   (layout/leaves.py in KLayout). They are not yet joined by a top cell.

.. figure:: ldo_pass_layout.png

   ldo_pass (layout/ldo_pass.tcl). The 16 segments stand in one row with the pg bus above and below
   it, every drain climbs to the vout rail at the top and every source drops to the vin rail at the
   bottom, each rail in metal2 and metal3, inside an n-tap ring on vin and a p-tap ring on gnd.

.. figure:: ldo_ea_layout.png

   ldo_ea (layout/ldo_ea.tcl). The pfets share the n-well on vin at the top, the input pair is the
   row of tall fingers on the left (A A B B B B A A with a dummy at each end), the added tails and
   their series limits stand under the sensing diodes on the right, and the fixed tail and the ibn
   diode are the two rows at the bottom.

.. figure:: ldo_miller_layout.png

   ldo_miller (layout/ldo_miller.tcl). Cd and Rz share the left column and the four Cc units fill
   the two columns to its right, every bottom plate on vout.

.. figure:: ldo_divider_layout.png

   ldo_divider (layout/ldo_divider.tcl). The 32 units of both strings are interleaved A B B A in one
   row with a shorted dummy at each end, inside the guard ring on gnd, and Cff stands to the right
   beside fb.

.. figure:: ldo_bias_layout.png

   ldo_bias (layout/ldo_bias.tcl). The pfet mirror is one row at the top, R R O O F F F O O R R
   between the cascode bias diode and the soft-start source, with its cascodes in the same order
   below it. The five rows of nfet units hold the 30 preload fingers point symmetric about m_in at
   the centre of the middle row, and the ramp capacitor, the range inverter and the switches stand
   at the right end.

Typical characteristics
-----------------------

The plots are from copies of the sign-off testbenches that ``make datasheet`` runs with every leaf
extracted from its layout, as ``make sim VIEW=extracted`` runs them, at tt unless a corner is named.
Each copy adds only wrdata lines to its control block, so it prints the same figures as the
testbench, and the captions quote them.

.. figure:: load_step.png

   Fast-range load step, 0.5 to 10 mA and back with 100 ns edges, at the four corners
   (benches/step_fast.sp, make datasheet, extracted leaves). Undershoot / overshoot: tt 137.3 /
   106.2 mV, ss_cold 116.5 / 81.3 mV, ss_hot 171.4 / 123.5 mV, ff_cold 109.1 / 105.1 mV.

.. figure:: loop_gain.png

   Main loop gain and phase at the fb break in the fast range, at 0.05 and 10 mA, tt
   (benches/stb.sp, make datasheet, extracted leaves). The phase margin is 87.5 deg at 0.05 mA and
   126.5 deg at 10 mA, and the lowest over the six loads of the run is 87.5 deg.

.. figure:: supply_rejection.png

   Supply rejection at full load, tt (benches/psrr.sp, make datasheet, extracted leaves). At 100 kHz
   it is 15.8 dB in the slow range at 2 mA and 19.7 dB in the fast range at 10 mA.

.. figure:: output_noise.png

   Output noise density in the fast range at 10 mA, tt, with the reference source's 10 kOhm included
   (benches/noise.sp, make datasheet, extracted leaves). The noise from 100 Hz to 1 MHz is 104.8
   uVrms.

.. figure:: startup.png

   Start-up as vin ramps from 0 to 1.80 V in 10 us from 1 us, in the fast range at 0.05 mA and with
   a 10 mA resistive load, tt (benches/startup.sp, make datasheet, extracted leaves). The output
   stays within 1.400 V +-35 mV from 9.0 us after the ramp starts, and its highest value is 1.484 V
   while vout follows vin up.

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
     - 126.6
     - 165.9
     - 139.8
   * -
     - overshoot (mV)
     - 102.4
     - 184.3
     - 166.0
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
     - 105.6
     - 147.6
     - 124.0
   * -
     - overshoot (mV)
     - 85.9
     - 160.3
     - 143.5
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
     - 155.2
     - 207.9
     - 180.3
   * -
     - overshoot (mV)
     - 93.9
     - 215.6
     - 197.9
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
     - 101.9
     - 131.4
     - 106.9
   * -
     - overshoot (mV)
     - 104.4
     - 154.5
     - 138.1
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
and overshoot with those of the extracted leaves at each corner.

.. list-table:: Model undershoot and overshoot against the transistors (signoff run signoff/ldo.toml, model and extracted leaves)
   :header-rows: 1

   * - Corner
     - Undershoot error (%)
     - Overshoot error (%)
     - Limit
   * - tt
     - 3.3
     - 4.8
     - at most 20 %
   * - ss_cold
     - 2.8
     - 1.8
     - at most 20 %
   * - ss_hot
     - 2.5
     - 12.1
     - at most 20 %
   * - ff_cold
     - 3.8
     - 5.8
     - at most 20 %

At tt, ``make model CORNER=tt`` gives an undershoot of 132.8 mV for the model and 137.3 mV for the
transistors, an error of 3.3%, and an overshoot of 101.1 mV against the transistors' 106.2 mV, an
error of 4.8%. Both are held to 20%.

.. figure:: model_step.png

   Fast-range load step at tt, model against transistors (make model CORNER=tt).

The model also records a readout of 1000 column pulses of 1 us every 4 us, which is too long for a
transistor run in CI. The deepest dip is 132.8 mV, and the worst settled error 7.04 mV (make model
CORNER=tt, model).

.. figure:: readout.png

   Dip of vout at each pulse of the readout record, tt (make model CORNER=tt, model).

.. list-table:: Fitted parameters at tt (make model CORNER=tt)
   :header-rows: 1

   * - Parameter
     - Value
   * - amp_gm_slow_us
     - 64.102
   * - amp_gain_slow_vv
     - 148.89
   * - amp_pole_slow_mhz
     - 18.062
   * - amp_cin_slow_pf
     - 0.26974
   * - amp_cout_slow_pf
     - 0.010656
   * - amp_offset_slow_mv
     - 0.0612
   * - class_a_push_slow_ua
     - 3.6913
   * - class_a_pull_slow_ua
     - 3.5365
   * - push_rise_slow_ns
     - 1.6929
   * - push_seed_slow_na
     - 2.1238
   * - push_fall_slow_ns
     - 0.12746
   * - pull_rise_slow_ns
     - 1.6918
   * - pull_seed_slow_na
     - 0.77865
   * - pull_fall_slow_ns
     - 0.05
   * - ground_current_slow_ua
     - 16.488
   * - preload_current_slow_ua
     - 1.7222e-06
   * - amp_gm_fast_us
     - 102.07
   * - amp_gain_fast_vv
     - 159.64
   * - amp_pole_fast_mhz
     - 25.62
   * - amp_cin_fast_pf
     - 0.27848
   * - amp_cout_fast_pf
     - 0.010629
   * - amp_offset_fast_mv
     - -0.5108
   * - class_a_push_fast_ua
     - 6.3457
   * - class_a_pull_fast_ua
     - 5.9751
   * - push_rise_fast_ns
     - 1.1986
   * - push_seed_fast_na
     - 9.2404
   * - push_fall_fast_ns
     - 0.34768
   * - pull_rise_fast_ns
     - 1.2388
   * - pull_seed_fast_na
     - 4.3064
   * - pull_fall_fast_ns
     - 0.05
   * - ground_current_fast_ua
     - 51.099
   * - preload_current_fast_ua
     - 27.673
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
     - 1.022
   * - divider_cout_pf
     - 0.09226
   * - divider_cfb_pf
     - 0.11431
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
     - 13.751 dB at ss_hot slow
     - at least 20 dB
     - stretch row, gates nothing
   * - Push current at pg 20 ns after a 50 mV input step, fast range
     - 3.8327 uA at ss_hot fast
     - at least 100 uA
     - 3.83 uA at pg 20 ns after a 50 mV step at ss_hot (extracted leaves), against 100 uA, after four recorded attempts (design notes); the sense copies follow the side nodes, so a tail carries 1 uA some 15 ns after fb passes its threshold and then needs about 10 ns more to regenerate
   * - Pull current at pg 20 ns after a 50 mV input step, fast range
     - 3.4132 uA at ss_hot fast
     - at least 100 uA
     - 3.41 uA at pg 20 ns after a 50 mV step at ss_hot (extracted leaves), against 100 uA; same cause as tail_push_fast
   * - Tail node voltage at the peak tail current after a 50 mV input step, both ranges
     - 0.1044 V at ss_cold fast
     - at least 0.15 V
     - 0.104 V at ss_cold in the fast range on the extracted leaves (block_ea), against 0.15 V, after five recorded attempts (design notes): the tails' larger peak draws the tail node lower, and narrower limits let a burst fire after the ramp
   * - Lag from fb passing a tail's static threshold to that tail carrying 1 uA, fast load step
     - 20.547 ns at ss_hot
     - at most 10 ns
     - 20.5 ns at ss_hot on the extracted leaves, against 10 ns, after one recorded attempt (design notes): the sense copies follow the side nodes, whose time constant the clamp does not shorten
   * - Lag from fb passing a tail's static threshold to that tail carrying 1 uA, fast load step, over mismatch on slow silicon hot
     - 22.577 ns at ss_hot 1.70 V sample 16
     - at most 10 ns
     - 16.3 to 22.6 ns over 30 samples at 1.70 and 1.95 V at ss_hot (extracted leaves), against 10 ns; same cause as tail_lag_fast
   * - Pull sensing node at balance below its tail's 1 uA gate voltage, over mismatch, both ranges
     - 0.0081397 V at tt fast sample 10
     - 0.05 to 0.2 V
     - 0.008 V at tt in the fast range (sample 10 of 30, extracted leaves), against 0.05 V; mean 0.074 V and sigma 0.025 V there. Magic's finger-by-finger extraction of ldo_ea gave 0.052 V with other draws, and in both the floor lies within 3 sigma of the mean, so the sensing path's matching sets the miss (design notes); not yet attempted
   * - Push sensing node at balance below its tail's 1 uA gate voltage, over mismatch, both ranges
     - 0.037476 V at tt fast sample 25
     - 0.05 to 0.2 V
     - 0.037 V at tt in the fast range (sample 25 of 30, extracted leaves), against 0.05 V; mean 0.086 V and sigma 0.019 V there; same cause as sensing_rest_below_pull_mismatch
   * - Fast undershoot of a copy without the loops at equal supply, less the design's, over the copy's
     - 2.313 % at ff_cold
     - at least 20 %
     - 2.3% at ff_cold and up to 10.3% at the other corners (extracted leaves), against 20%, after one recorded attempt (design notes): a fixed tail of three times ibn gave 19.6% at ss_hot on the schematic but let a burst fire after the ramp
   * - ldo:faults:ea_cross_short_length
     -
     -
     - not caught: the cross-coupled pair drawn at L = 0.5 um raises load_loop_gain from 0.065 to 0.78 at most (ff_cold, slow range, extracted leaves), under the row's 0.999, because at k = 0.2 the pair stays weaker than the diode loads; kept as a listed miss (design notes, Cross-coupled fault lost with k of 0.2)
