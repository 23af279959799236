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
inversion, and raises the amplifier's bias by a sixth.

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

Sign-off runs four corners. Sign-off runs each row at all four unless the row names fewer, and a row
with samples over 30 fixed-seed mismatch samples.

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

Fast transistors at 85 C are inside the operating conditions but not among these corners. The output
is highest there (slow range, light load, 1.95 V), above the highest value given here.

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
     - 1.4014
     - V
     - at least 1.365 V
     - ss_cold fast 1.70 V
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output, highest over loads, supply and range
     - 1.3979
     - 1.4044
     - 1.4054
     - V
     - at most 1.435 V
     - ss_hot slow 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output, mean and 3 sigma of mismatch
     - 1.3787
     - 1.3787
     - 1.421
     - V
     - 1.365 to 1.435 V
     - tt slow, 3sigma of 30 samples
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output mismatch sigma, bounded through the goal vout_total_error
     - 0.0068585
     - 0.0070387
     - 0.0070387
     - V
     - at most 0.0117 V
     - tt slow, sigma of 30 samples
     - met (stretch)
     - signoff run signoff/ldo.toml, extracted leaves
   * - Main loop phase margin, 0.05 mA to full load
     - 59.141
     - 59.141
     - 65.82
     - deg
     - at least 45 deg
     - tt slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Pull-down positive-feedback loop gain, below unity
     - 0.022003
     - 0.029105
     - 0.035276
     - V/V
     - at most 0.999 V/V
     - ss_cold fast
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Push-up positive-feedback loop gain, below unity
     - 0.013236
     - 0.016292
     - 0.018745
     - V/V
     - at most 0.999 V/V
     - ff_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Cross-coupled load loop gain, below unity
     - 0.048379
     - 0.050579
     - 0.05776
     - V/V
     - at most 0.999 V/V
     - ss_cold fast
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Start-up, input ramp to output within 1.400 V +-35 mV
     - 7.715
     - 8.615
     - 9.365
     - us
     - at most 50 us
     - ss_hot fast
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast range, 0.5 to 10 mA in 100 ns, undershoot
     - 109.72
     - 137.57
     - 171.1
     - mV
     - at most 250 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast range, 10 to 0.5 mA in 100 ns, overshoot
     - 80.774
     - 103.71
     - 117.42
     - mV
     - at most 250 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Slow range, 0.05 to 2 mA in 1 us, undershoot
     - 46.232
     - 59.316
     - 69.24
     - mV
     - at most 200 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Slow range, 2 to 0.05 mA in 1 us, overshoot
     - 48.84
     - 58.461
     - 68.443
     - mV
     - at most 200 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output change once settled, input 1.95 to 1.70 V in 1 us at full load
     - 3.259
     - 3.37
     - 3.417
     - mV
     - at most 10 mV
     - ss_hot fast
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output noise 100 Hz to 1 MHz, fast range at 10 mA
     - 101.04
     - 110.78
     - 119.83
     - uV
     - at most 200 uV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Ground current with bias, slow range, 0.05 mA load
     - 21.072
     - 21.072
     - 21.072
     - uA
     - at most 25 uA
     - tt slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Ground current with bias, fast range, 0.05 mA load
     - 51.053
     - 51.053
     - 51.053
     - uA
     - at most 80 uA
     - tt fast
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Whole circuit through its use case, worst settled error
     - 4.444
     - 4.444
     - 4.444
     - mV
     - at most 35 mV
     - tt
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Whole circuit through its use case, worst settled error
     - 3.975
     - 4.444
     - 6.233
     - mV
     - at most 35 mV
     - ss_cold
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Model fast-range undershoot against transistors
     - 2.707
     - 3.571
     - 3.929
     - %
     - at most 20 %
     - ff_cold
     - met
     - signoff run signoff/ldo.toml, model
   * - Supply rejection at 100 kHz, full load
     - 20.692
     - 22.783
     - 25.655
     - dB
     - at least 20 dB
     - ss_hot slow
     - met (stretch)
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast step, recovery to within 1% of the output
     - 0.277
     - 0.345
     - 0.453
     - us
     - at most 2 us
     - ss_hot
     - met (stretch)
     - signoff run signoff/ldo.toml, extracted leaves

During the 1 us fall itself the output moves several times further than its settled change, and no
row limits that excursion.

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
   * - Main loop phase margin, 0.05 mA to full load, with reserve above the specification's
     - 59.141
     - 59.141
     - 65.82
     - deg
     - at least 55 deg
     - tt slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Share of a vout swing that reaches pg through the Miller network, amplifier input held, full load
     - 0.72035
     - 0.75207
     - 0.79554
     - V/V
     - at least 0.7 V/V
     - ff_cold fast
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Start-up with reference and bias 20 us after the input ramp
     - 25.475
     - 25.785
     - 26.155
     - us
     - at most 50 us
     - ss_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Pull-down positive-feedback loop gain over mismatch
     - 0.011793
     - 0.16153
     - 0.16153
     - V/V
     - at most 0.999 V/V
     - tt fast sample 18
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Push-up positive-feedback loop gain over mismatch
     - 0.0088512
     - 0.058488
     - 0.058488
     - V/V
     - at most 0.999 V/V
     - tt slow sample 27
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast range undershoot over mismatch
     - 122.83
     - 143.28
     - 143.28
     - mV
     - at most 250 mV
     - tt sample 13
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast range overshoot over mismatch
     - 91.652
     - 131.99
     - 131.99
     - mV
     - at most 250 mV
     - tt sample 14
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast range undershoot over mismatch, slow silicon hot
     - 151.69
     -
     - 178.13
     - mV
     - at most 250 mV
     - ss_hot 1.70 V sample 11
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast range overshoot over mismatch, slow silicon hot
     - 94.313
     -
     - 163.71
     - mV
     - at most 250 mV
     - ss_hot 1.70 V sample 18
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Model fast-range overshoot against transistors
     - 3.417
     - 5.083
     - 10.54
     - %
     - at most 20 %
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, model
   * - Ground current 5 us after the column burst, above idle
     - 0
     - 1e-07
     - 1e-07
     - uA
     - at most 3 uA
     - tt
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast range undershoot, slow silicon at 1.95 V
     - 115.29
     -
     - 170.63
     - mV
     - at most 250 mV
     - ss_hot 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast range overshoot, slow silicon at 1.95 V
     - 80.175
     -
     - 107.21
     - mV
     - at most 250 mV
     - ss_hot 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Slow range undershoot, slow silicon at 1.95 V
     - 47.198
     -
     - 70.551
     - mV
     - at most 200 mV
     - ss_hot 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Slow range overshoot, slow silicon at 1.95 V
     - 47.62
     -
     - 66.175
     - mV
     - at most 200 mV
     - ss_hot 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Push current at pg 20 ns after a 50 mV input step, fast range
     - 3.8509
     -
     - 3.8509
     - uA
     - at least 100 uA
     - ss_hot fast
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves
   * - Push current at pg 200 ns after a 50 mV input step, slow range
     - 21.865
     -
     - 21.865
     - uA
     - at least 10 uA
     - ss_hot slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Pull current at pg 20 ns after a 50 mV input step, fast range
     - 3.4209
     -
     - 3.4209
     - uA
     - at least 100 uA
     - ss_hot fast
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves
   * - Pull current at pg 200 ns after a 50 mV input step, slow range
     - 20.614
     -
     - 20.614
     - uA
     - at least 10 uA
     - ss_hot slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Push current at pg 200 ns after a 50 mV input step, slow range, ff at 1.70 V
     - 15.395
     -
     - 15.983
     - uA
     - at least 10 uA
     - ff_cold slow -20 C 1.70 V
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Pull current at pg 200 ns after a 50 mV input step, slow range, ff at 1.70 V
     - 14.482
     -
     - 14.9
     - uA
     - at least 10 uA
     - ff_cold slow -20 C 1.70 V
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Tail node voltage at the peak tail current after a 50 mV input step, both ranges
     - 0.10452
     - 0.16893
     - 0.18825
     - V
     - at least 0.15 V
     - ss_cold fast
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output ripple over the last 2 us after each fast range load step
     - 3e-06
     - 1.465e-05
     - 4.2e-05
     - mV
     - at most 1 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output ripple over the last 2 us after each slow range load step
     - 0
     - 0
     - 4e-06
     - mV
     - at most 1 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output ripple over the last 2 us after start-up
     - 0
     - 1e-06
     - 1e-06
     - mV
     - at most 1 mV
     - tt fast
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output ripple over the last 2 us after start-up with reference and bias 20 us late
     - 0
     - 2e-07
     - 1e-06
     - mV
     - at most 1 mV
     - ss_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output ripple over the last 2 us of each settled window of the use case
     - 2e-06
     - 7e-06
     - 1.6e-05
     - mV
     - at most 1 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Whole amplifier tail over the fixed tail at balance
     - 1.0315
     - 1.0389
     - 1.0462
     - A/A
     - at most 4 A/A
     - ff_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Whole amplifier tail over the fixed tail at balance, over mismatch
     - 1.0186
     - 1.2052
     - 1.2052
     - A/A
     - at most 4 A/A
     - tt fast sample 18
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
     - 14.687
     - 17.143
     - 19.762
     - ns
     - at most 10 ns
     - ss_hot
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves
   * - Lag from fb passing a tail's static threshold to that tail carrying 1 uA, fast load step, over mismatch on slow silicon hot
     - 15.227
     -
     - 22.335
     - ns
     - at most 10 ns
     - ss_hot 1.70 V sample 18
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves
   * - Output ripple over the last 2 us after each range change at 0.05 mA
     - 1.7031e-06
     - 1.7031e-06
     - 1.6036e-05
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
     - 0.11403
     - V
     - 0.05 to 0.2 V
     - ff_cold fast
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Push sensing node at balance, below the gate voltage at which the push tail carries 1 uA, both ranges
     - 0.070411
     - 0.08801
     - 0.11861
     - V
     - 0.05 to 0.2 V
     - ff_cold fast
     - met
     - signoff run signoff/ldo.toml, extracted leaves
   * - Pull sensing node at balance below its tail's 1 uA gate voltage, over mismatch, both ranges
     - 0.011175
     - 0.011175
     - 0.13881
     - V
     - 0.05 to 0.2 V
     - tt fast sample 15
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves
   * - Push sensing node at balance below its tail's 1 uA gate voltage, over mismatch, both ranges
     - 0.031852
     - 0.031852
     - 0.12362
     - V
     - 0.05 to 0.2 V
     - tt fast sample 8
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves
   * - Column burst from idle, fast range 0.05 to 10 mA and back, undershoot
     - 213.03
     - 258.51
     - 310.02
     - mV
     - at most 250 mV
     - ss_hot
     - missed (stretch)
     - signoff run signoff/ldo.toml, extracted leaves
   * - Column burst from idle, fast range 0.05 to 10 mA and back, overshoot
     - 104.53
     - 132.32
     - 141.03
     - mV
     - at most 250 mV
     - ss_hot
     - met (stretch)
     - signoff run signoff/ldo.toml, extracted leaves
   * - Firings of either added tail that start after a column burst edge's ramp
     - 1
     - 1
     - 1
     - firings
     - at most 0 firings
     - tt
     - missed (stretch)
     - signoff run signoff/ldo.toml, extracted leaves
   * - Lag from fb passing a tail's static threshold to that tail carrying 1 uA, column burst
     - 14.548
     - 16.924
     - 19.519
     - ns
     - at most 10 ns
     - ss_hot
     - missed (stretch)
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast undershoot of the faster stable copy without the loops at equal supply, less the design's, over the copy's
     - -8.251
     - -3.67
     - 2.38
     - %
     - at least 20 %
     - ff_cold
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves
   * - Fast overshoot of the faster stable copy without the loops at equal supply, less the design's, over the copy's
     - 17.37
     - 32.26
     - 39.02
     - %
     - at least 20 %
     - ff_cold
     - missed, pending
     - signoff run signoff/ldo.toml, extracted leaves

The output error goal, the larger offset of the output from 1.400 V plus 3 sigma of mismatch,
reaches 27.3 mV over the four corners against 35 mV (pass, signoff run signoff/ldo.toml, extracted
leaves).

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
     - 1.39
     - 1.5618
     - 1.7444
     - pF
     - 1 to 2 pF
     - ss_cold
     - met
     - signoff run signoff/core.toml, extracted
   * - Input pair V_DS at balance, in both ranges
     - 0.75902
     - 0.96743
     - 1.1482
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
     - 1.6272
     - 1.9288
     - 1.9649
     - uA
     - 1 to 2.2 uA
     - ff_cold fast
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
     - 4838
     - no violation (pass)
     - 7 devices and 3 ports match (pass)
     - 244
   * - ldo_ea
     - 2439
     - no violation (pass)
     - 36 devices and 6 ports match (pass)
     - 237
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
     - 432

.. list-table:: Area (signoff run signoff/core.toml)
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Share of the budget
   * - ldo_miller
     - 4838
     - 16.1%
   * - ldo_ea
     - 2439
     - 8.1%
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
     - 17063
     - 56.9%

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

   ldo_miller (layout/ldo_miller.tcl). Cd and Rz share the left column and the two Cc units stand in
   a row to its right, every bottom plate on vout.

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
   (benches/step_fast.sp, make datasheet, extracted leaves). Undershoot / overshoot: tt 137.6 /
   103.7 mV, ss_cold 116.0 / 80.8 mV, ss_hot 171.1 / 117.4 mV, ff_cold 109.7 / 102.3 mV.

.. figure:: loop_gain.png

   Main loop gain and phase at the fb break in the fast range, at 0.05 and 10 mA, tt
   (benches/stb.sp, make datasheet, extracted leaves). The phase margin is 64.8 deg at 0.05 mA and
   110.3 deg at 10 mA, and the lowest over the six loads of the run is 64.8 deg.

.. figure:: supply_rejection.png

   Supply rejection at full load, tt and ss_hot, the corner with the least (benches/psrr.sp, make
   datasheet, extracted leaves). At 100 kHz it is 22.8 dB in the slow range at 2 mA and 23.7 dB in
   the fast range at 10 mA at tt, and 20.7 and 21.3 dB at ss_hot. At 10 kHz and 1 MHz it is 35.6 and
   6.0 dB in the slow range at ss_hot.

.. figure:: output_noise.png

   Output noise density in the fast range at 10 mA, tt, with the reference source's 10 kOhm included
   (benches/noise.sp, make datasheet, extracted leaves). The noise from 100 Hz to 1 MHz is 110.8
   uVrms.

.. figure:: startup.png

   Start-up as vin ramps from 0 to 1.80 V in 10 us from 1 us, in the fast range at 0.05 mA and with
   a 10 mA resistive load, tt (benches/startup.sp, make datasheet, extracted leaves). The output
   stays within 1.400 V +-35 mV from 8.6 us after the ramp starts, and its highest value is 1.475 V
   while vout follows vin up.

Comparison without the positive-feedback devices
------------------------------------------------

``make compare`` runs the fast step at the four corners on the schematic netlists of the design and
of three copies of ldo_ea. The first copy lacks every element with a terminal on a net that serves
only the loops (the sensing and gate nets of both tails, their series limits, the side copies and
any clamp net). The second has its fixed tail scaled until ldo_ea draws the design's supply current
from vin at rest in the fast range at 0.5 mA. The third is scaled in the same way after its
cross-coupled load is widened from the design's k = 0.2 to k = 0.5, its size before the late bursts
set the smaller one. The main loop of every copy is probed at the fb break (benches/stb.sp) in the
fast range from 0.05 to 10 mA, and an equal-supply copy is judged against only with at least 45 deg
of phase margin. At each corner the advantage is taken against the valid copy with the smaller
undershoot, for both edges: k = 0.5 at tt, ss_cold, ss_hot and ff_cold. There the design's
undershoot is -8 to 6% below that copy's, and its overshoot 14 to 48% below.

.. list-table:: Fast step, 0.5 to 10 mA in 100 ns (make compare, schematic)
   :header-rows: 1

   * - Corner
     - Figure
     - Design
     - Without the loops
     - Without the loops, equal supply
     - Without the loops, equal supply, k = 0.5
   * - tt (1.80 V, 27 C, passives typical)
     - fixed tail width (times drawn)
     - 1.00
     - 1.00
     - 1.24
     - 1.31
   * -
     - cross-coupled load k
     - 0.20
     - 0.20
     - 0.20
     - 0.50
   * -
     - ldo_ea supply at rest (uA)
     - 15.04
     - 11.55
     - 15.04
     - 15.04
   * -
     - undershoot (mV)
     - 127.1
     - 161.5
     - 131.4
     - 123.8
   * -
     - overshoot (mV)
     - 100.2
     - 181.2
     - 161.4
     - 145.3
   * -
     - recovery (us)
     - 0.33
     - 0.53
     - 0.44
     - 0.34
   * -
     - phase margin, 0.05 to 10 mA (deg)
     -
     - 66.2
     - 61.3
     - 48.3
   * -
     - design's undershoot advantage (%)
     -
     -
     - 3.3
     - -2.6
   * -
     - design's overshoot advantage (%)
     -
     -
     - 37.9
     - 31.1
   * -
     - judged against (at least 45 deg)
     -
     -
     - no
     - yes
   * - ss_cold (1.70 V, -20 C, passives high)
     - fixed tail width (times drawn)
     - 1.00
     - 1.00
     - 1.21
     - 1.28
   * -
     - cross-coupled load k
     - 0.20
     - 0.20
     - 0.20
     - 0.50
   * -
     - ldo_ea supply at rest (uA)
     - 14.66
     - 11.36
     - 14.66
     - 14.66
   * -
     - undershoot (mV)
     - 105.8
     - 144.2
     - 117.7
     - 110.3
   * -
     - overshoot (mV)
     - 84.2
     - 157.6
     - 139.8
     - 125.6
   * -
     - recovery (us)
     - 0.30
     - 0.52
     - 0.42
     - 0.33
   * -
     - phase margin, 0.05 to 10 mA (deg)
     -
     - 67.3
     - 62.1
     - 48.3
   * -
     - design's undershoot advantage (%)
     -
     -
     - 10.1
     - 4.1
   * -
     - design's overshoot advantage (%)
     -
     -
     - 39.8
     - 33.0
   * -
     - judged against (at least 45 deg)
     -
     -
     - no
     - yes
   * - ss_hot (1.70 V, 85 C, passives high)
     - fixed tail width (times drawn)
     - 1.00
     - 1.00
     - 1.22
     - 1.29
   * -
     - cross-coupled load k
     - 0.20
     - 0.20
     - 0.20
     - 0.50
   * -
     - ldo_ea supply at rest (uA)
     - 15.03
     - 11.62
     - 15.03
     - 15.03
   * -
     - undershoot (mV)
     - 155.5
     - 206.8
     - 175.9
     - 164.9
   * -
     - overshoot (mV)
     - 92.6
     - 214.0
     - 194.8
     - 178.5
   * -
     - recovery (us)
     - 0.43
     - 0.71
     - 0.59
     - 0.47
   * -
     - phase margin, 0.05 to 10 mA (deg)
     -
     - 67.1
     - 62.4
     - 49.8
   * -
     - design's undershoot advantage (%)
     -
     -
     - 11.6
     - 5.7
   * -
     - design's overshoot advantage (%)
     -
     -
     - 52.5
     - 48.1
   * -
     - judged against (at least 45 deg)
     -
     -
     - no
     - yes
   * - ff_cold (1.95 V, -20 C, passives low)
     - fixed tail width (times drawn)
     - 1.00
     - 1.00
     - 1.26
     - 1.34
   * -
     - cross-coupled load k
     - 0.20
     - 0.20
     - 0.20
     - 0.50
   * -
     - ldo_ea supply at rest (uA)
     - 15.13
     - 11.47
     - 15.13
     - 15.13
   * -
     - undershoot (mV)
     - 102.6
     - 123.2
     - 100.5
     - 94.7
   * -
     - overshoot (mV)
     - 101.3
     - 150.2
     - 132.5
     - 117.5
   * -
     - recovery (us)
     - 0.27
     - 0.40
     - 0.33
     - 0.26
   * -
     - phase margin, 0.05 to 10 mA (deg)
     -
     - 66.7
     - 61.7
     - 48.0
   * -
     - design's undershoot advantage (%)
     -
     -
     - -2.1
     - -8.4
   * -
     - design's overshoot advantage (%)
     -
     -
     - 23.6
     - 13.8
   * -
     - judged against (at least 45 deg)
     -
     -
     - no
     - yes

The ``compare`` bench of ``signoff run signoff/ldo.toml`` runs the same comparison on the sign-off
netlist, with every leaf extracted, and the rows advantage_undershoot and advantage_overshoot judge
its advantage against the copy chosen by the same rule: k = 0.5 at tt, ss_cold, ss_hot and ff_cold.
Each excursion is given as undershoot / overshoot in mV, with the copy's phase margin.

.. list-table:: Fast step against the equal-supply copies (signoff run signoff/ldo.toml, extracted leaves)
   :header-rows: 1

   * - Corner
     - Design
     - Equal supply, k = 0.2
     - Equal supply, k = 0.5
     - Judged against
     - Undershoot advantage (%)
     - Overshoot advantage (%)
   * - tt
     - 137.6 / 103.7
     - 140.2 / 168.6, 60.9 deg
     - 132.7 / 153.1, 46.9 deg
     - k = 0.5
     - -3.7
     - 32.3
   * - ss_cold
     - 116.0 / 80.8
     - 125.6 / 146.0, 61.4 deg
     - 118.0 / 132.5, 46.5 deg
     - k = 0.5
     - 1.8
     - 39.0
   * - ss_hot
     - 171.1 / 117.4
     - 186.3 / 202.4, 61.8 deg
     - 175.3 / 187.0, 48.2 deg
     - k = 0.5
     - 2.4
     - 37.2
   * - ff_cold
     - 109.7 / 102.3
     - 106.8 / 138.5, 61.5 deg
     - 101.4 / 123.8, 46.9 deg
     - k = 0.5
     - -8.3
     - 17.4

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
     - 3.6
     - 5.1
     - at most 20 %
   * - ss_cold
     - 2.7
     - 3.4
     - at most 20 %
   * - ss_hot
     - 2.7
     - 10.5
     - at most 20 %
   * - ff_cold
     - 3.9
     - 5.9
     - at most 20 %

At tt, ``make model CORNER=tt`` gives an undershoot of 132.7 mV for the model and 137.6 mV for the
transistors, an error of 3.6%, and an overshoot of 98.4 mV against the transistors' 103.7 mV, an
error of 5.1%. Both are held to 20%.

.. figure:: model_step.png

   Fast-range load step at tt, model against transistors (make model CORNER=tt).

The model also records a readout of 1000 column pulses of 1 us every 4 us, which is too long for a
transistor run in CI. The deepest dip is 132.7 mV, and the worst settled error 3.98 mV (make model
CORNER=tt, model).

.. figure:: readout.png

   Dip of vout at each pulse of the readout record, tt (make model CORNER=tt, model).

.. list-table:: Fitted parameters at tt (make model CORNER=tt)
   :header-rows: 1

   * - Parameter
     - Value
   * - amp_gm_slow_us
     - 89.892
   * - amp_gain_slow_vv
     - 156.56
   * - amp_pole_slow_mhz
     - 23.359
   * - amp_cin_slow_pf
     - 0.27576
   * - amp_cout_slow_pf
     - 0.010587
   * - amp_offset_slow_mv
     - -0.3541
   * - class_a_push_slow_ua
     - 5.475
   * - class_a_pull_slow_ua
     - 5.179
   * - push_rise_slow_ns
     - 1.2312
   * - push_seed_slow_na
     - 6.1298
   * - push_fall_slow_ns
     - 0.31866
   * - pull_rise_slow_ns
     - 1.3059
   * - pull_seed_slow_na
     - 2.9643
   * - pull_fall_slow_ns
     - 0.05
   * - ground_current_slow_ua
     - 21.152
   * - preload_current_slow_ua
     - 1.7222e-06
   * - amp_gm_fast_us
     - 102.26
   * - amp_gain_fast_vv
     - 159.68
   * - amp_pole_fast_mhz
     - 25.62
   * - amp_cin_fast_pf
     - 0.27844
   * - amp_cout_fast_pf
     - 0.010581
   * - amp_offset_fast_mv
     - -0.5131
   * - class_a_push_fast_ua
     - 6.3593
   * - class_a_pull_fast_ua
     - 5.9875
   * - push_rise_fast_ns
     - 1.1104
   * - push_seed_fast_na
     - 8.7381
   * - push_fall_fast_ns
     - 0.34812
   * - pull_rise_fast_ns
     - 1.1928
   * - pull_seed_fast_na
     - 4.5636
   * - pull_fall_fast_ns
     - 0.05
   * - ground_current_fast_ua
     - 51.134
   * - preload_current_fast_ua
     - 27.673
   * - amp_hold_v
     - 1
   * - miller_cc_pf
     - 2.8809
   * - miller_cd_pf
     - 1.5618
   * - miller_rz_kohm
     - 18.056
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
   * - Push current at pg 20 ns after a 50 mV input step, fast range
     - 3.8509 uA at ss_hot fast
     - at least 100 uA
     - 3.85 uA at pg 20 ns after a 50 mV step at ss_hot (extracted leaves), against 100 uA, after four recorded attempts (design notes); the sense copies follow the side nodes, so a tail carries 1 uA 15 to 20 ns after fb passes its threshold and then needs about 10 ns more to regenerate
   * - Pull current at pg 20 ns after a 50 mV input step, fast range
     - 3.4209 uA at ss_hot fast
     - at least 100 uA
     - 3.42 uA at pg 20 ns after a 50 mV step at ss_hot (extracted leaves), against 100 uA; same cause as tail_push_fast
   * - Tail node voltage at the peak tail current after a 50 mV input step, both ranges
     - 0.10452 V at ss_cold fast
     - at least 0.15 V
     - 0.105 V at ss_cold in the fast range and 0.109 V in the slow range on the extracted leaves (block_ea), against 0.15 V, after five recorded attempts (design notes): the tails' larger peak draws the tail node lower, narrower limits let a burst fire after the ramp, and the slow range's larger ibn now raises its peak too
   * - Lag from fb passing a tail's static threshold to that tail carrying 1 uA, fast load step
     - 19.762 ns at ss_hot
     - at most 10 ns
     - 19.8 ns at ss_hot on the extracted leaves, against 10 ns, after two recorded attempts (design notes, the clamp and the sensing wiring): the sense copies follow the side nodes, and the sensing nodes' own wiring holds at most 2.2 ns of the lag
   * - Lag from fb passing a tail's static threshold to that tail carrying 1 uA, fast load step, over mismatch on slow silicon hot
     - 22.335 ns at ss_hot 1.70 V sample 18
     - at most 10 ns
     - 15.2 to 22.3 ns over 30 samples at 1.70 and 1.95 V at ss_hot (extracted leaves), against 10 ns; same cause as tail_lag_fast
   * - Pull sensing node at balance below its tail's 1 uA gate voltage, over mismatch, both ranges
     - 0.011175 V at tt fast sample 15
     - 0.05 to 0.2 V
     - 0.011 V at tt in the fast range (sample 15 of 30, extracted leaves), against 0.05 V; mean 0.079 V and sigma 0.023 V there, and the floor lies within 3 sigma of the mean in every extraction so far, so the sensing path's matching sets the miss (design notes); not yet attempted
   * - Push sensing node at balance below its tail's 1 uA gate voltage, over mismatch, both ranges
     - 0.031852 V at tt fast sample 8
     - 0.05 to 0.2 V
     - 0.032 V at tt in the fast range (sample 8 of 30, extracted leaves), against 0.05 V; mean 0.081 V and sigma 0.021 V there; same cause as sensing_rest_below_pull_mismatch
   * - Column burst from idle, fast range 0.05 to 10 mA and back, undershoot
     - 310.02 mV at ss_hot
     - at most 250 mV
     - stretch row, gates nothing
   * - Firings of either added tail that start after a column burst edge's ramp
     - 1 firings at tt
     - at most 0 firings
     - stretch row, gates nothing
   * - Lag from fb passing a tail's static threshold to that tail carrying 1 uA, column burst
     - 19.519 ns at ss_hot
     - at most 10 ns
     - stretch row, gates nothing
   * - Fast undershoot of the faster stable copy without the loops at equal supply, less the design's, over the copy's
     - -8.251 % at ff_cold
     - at least 20 %
     - -8.3% at ff_cold, -3.7% at tt and 1.8 to 2.4% at ss_cold and ss_hot (extracted leaves), against 20%, judged against the equal-supply plain copy with k = 0.5, after three recorded attempts (design notes: a fixed tail of three times ibn, the sensing wiring, and the design's own pair at k = 0.5, which fired after the ramp): the tails reach 1 uA 15 to 20 ns after fb passes their threshold, when most of the dip is over
   * - Fast overshoot of the faster stable copy without the loops at equal supply, less the design's, over the copy's
     - 17.37 % at ff_cold
     - at least 20 %
     - 17.4% at ff_cold and 32.3 to 39.0% at the other corners (extracted leaves), against 20%, judged against the equal-supply plain copy with k = 0.5, after one recorded attempt (design notes, the design's own pair at k = 0.5)
   * - ldo:faults:ea_cross_short_length
     -
     -
     - not caught: the cross-coupled pair drawn at L = 0.5 um raises load_loop_gain from 0.058 to 0.56 at most (ff_cold, slow range, extracted leaves), under the row's 0.999, because at k = 0.2 the pair stays weaker than the diode loads; kept as a listed miss (design notes, Cross-coupled fault lost with k of 0.2)
   * - macro
     -
     -
     - the top cell ldo that joins the five leaves is not drawn yet, so the whole regulator's DRC, its LVS against its own reference netlist, its LEF and the fast step with the wiring between blocks extracted are not run; the wire loads between blocks stay the estimates of spice/ldo_loop.spice
   * - architecture_comparison_figure
     -
     -
     - the Comparison section of the architecture gives the equal-supply plain copy as 16 mV slower at ss_hot after the cross-coupled pair went to k = 0.2 and the pull mirror to 4 by 1 um (181.4 against 165.3 mV, schematic); with the pull mirror as drawn today the pair alone accounts for 9.6 mV (180.3 against 170.7 mV before the supply-rejection change, compare.tcl at ss_hot, schematic), so the document's figure belongs to both changes together and not to the k = 0.5 copy that the comparison now runs
