slofast-ldo datasheet
=====================

slofast-ldo is an output-capacitorless low-dropout regulator on SKY130 for the analog supply of a
CMOS image sensor. It makes 1.400 V within 35 mV, untrimmed, from a 1.70 to 1.95 V rail, and
recovers from bursts of column loads with only the 100 pF of on-chip load capacitance. A static pin
selects the slow range (0.05 to 2 mA, standby) or the fast range (0.05 to 10 mA, readout).

The error amplifier is a current-mirror OTA on an nfet_01v8_lvt pair with a cross-coupled PMOS
gain-boost load. It drives the gate (pg) of a segmented pfet_01v8 pass device, a res_high_po divider
returns half of the output to it, and a Miller network from pg to vout (Cc with Rz, and a direct Cd)
splits the poles. Two added tail transistors close positive-feedback loops that carry no current at
balance. Once one side of the amplifier carries more than 1.5 times the other side's current, that
side's sensing diode conducts, the tail current regenerates, and the amplifier pushes or pulls extra
current at pg until a series limit caps it. The fast range adds a 30 uA preload at vout, which keeps
the pass device out of deep weak inversion, and raises the amplifier's bias by 1.75.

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
     - 1.3989
     - 1.4004
     - 1.4054
     - V
     - at least 1.365 V
     - ss_cold fast 1.70 V
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output, highest over loads, supply and range
     - 1.4016
     - 1.4067
     - 1.4082
     - V
     - at most 1.435 V
     - ss_hot slow 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output, mean and 3 sigma of mismatch
     - 1.3895
     - 1.4232
     - 1.4232
     - V
     - 1.365 to 1.435 V
     - tt slow, 3sigma of 30 samples
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output mismatch sigma, bounded through the goal vout_total_error
     - 0.0051772
     - 0.0056085
     - 0.0056085
     - V
     - at most 0.0117 V
     - tt slow, sigma of 30 samples
     - met (stretch)
     - signoff run signoff/ldo.toml, extracted core
   * - Main loop phase margin, 0.05 mA to full load
     - 65.957
     - 72.551
     - 79.747
     - deg
     - at least 45 deg
     - ss_cold fast
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Pull-down positive-feedback loop gain, below unity
     - 0.0016586
     - 0.0018298
     - 0.0019079
     - V/V
     - at most 0.999 V/V
     - ff_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Push-up positive-feedback loop gain, below unity
     - 0.0021703
     - 0.0023301
     - 0.0024827
     - V/V
     - at most 0.999 V/V
     - ff_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Cross-coupled load loop gain, below unity
     - 0.2206
     - 0.22205
     - 0.22241
     - V/V
     - at most 0.999 V/V
     - ss_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Start-up, input ramp to output within 1.400 V +-35 mV
     - 7.985
     - 8.865
     - 10.065
     - us
     - at most 50 us
     - ss_hot slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast range, 0.5 to 10 mA in 100 ns, undershoot
     - 107.97
     - 138.21
     - 173.61
     - mV
     - at most 250 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast range, 10 to 0.5 mA in 100 ns, overshoot
     - 83.76
     - 104
     - 126.75
     - mV
     - at most 250 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Slow range, 0.05 to 2 mA in 1 us, undershoot
     - 56.82
     - 72.1
     - 88.899
     - mV
     - at most 200 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Slow range, 2 to 0.05 mA in 1 us, overshoot
     - 48.986
     - 59.41
     - 71.271
     - mV
     - at most 200 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output change, input 1.95 to 1.70 V at full load
     - 2.173
     - 2.305
     - 2.376
     - mV
     - at most 10 mV
     - ff_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output noise 100 Hz to 1 MHz, fast range at 10 mA
     - 102.22
     - 110.86
     - 117.98
     - uV
     - at most 200 uV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Ground current with bias, slow range, 0.05 mA load
     - 16.111
     - 16.111
     - 16.111
     - uA
     - at most 25 uA
     - tt slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Ground current with bias, fast range, 0.05 mA load
     - 50.474
     - 50.474
     - 50.474
     - uA
     - at most 80 uA
     - tt fast
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Whole circuit through its use case, worst settled error
     - 5.342
     - 5.342
     - 5.342
     - mV
     - at most 35 mV
     - tt
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Whole circuit through its use case, worst settled error
     - 2.137
     - 5.342
     - 5.935
     - mV
     - at most 35 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Model fast-range undershoot against transistors
     - 8.601
     - 9.381
     - 10.79
     - %
     - at most 20 %
     - ss_cold
     - met
     - signoff run signoff/ldo.toml, model
   * - Supply rejection at 100 kHz, full load
     - 17.167
     - 19.204
     - 25.236
     - dB
     - at least 20 dB
     - ss_hot slow
     - missed (stretch)
     - signoff run signoff/ldo.toml, extracted core
   * - Fast step, recovery to within 1% of the output
     - 0.343
     - 0.465
     - 0.641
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
     - 24.685
     - 25.705
     - 26.155
     - us
     - at most 50 us
     - ss_cold slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Pull-down positive-feedback loop gain over mismatch
     - 0.0016316
     - 0.0020528
     - 0.0020528
     - V/V
     - at most 0.999 V/V
     - tt slow sample 10
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Push-up positive-feedback loop gain over mismatch
     - 0.0021043
     - 0.0027975
     - 0.0027975
     - V/V
     - at most 0.999 V/V
     - tt slow sample 13
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast range undershoot over mismatch
     - 133.32
     - 145.66
     - 145.66
     - mV
     - at most 250 mV
     - tt sample 13
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast range overshoot over mismatch
     - 87.402
     - 113.38
     - 113.38
     - mV
     - at most 250 mV
     - tt sample 30
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast range undershoot over mismatch, slow silicon hot
     - 166.68
     -
     - 181.34
     - mV
     - at most 250 mV
     - ss_hot 1.70 V sample 13
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast range overshoot over mismatch, slow silicon hot
     - 116.95
     -
     - 130.65
     - mV
     - at most 250 mV
     - ss_hot 1.95 V sample 22
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Ground current 5 us after the column burst, above idle
     - 0
     - 0
     - 0
     - uA
     - at most 3 uA
     - tt
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast range undershoot, slow silicon at 1.95 V
     - 119.15
     -
     - 172.24
     - mV
     - at most 250 mV
     - ss_hot 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Fast range overshoot, slow silicon at 1.95 V
     - 78.505
     -
     - 126.55
     - mV
     - at most 250 mV
     - ss_hot 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Slow range undershoot, slow silicon at 1.95 V
     - 59.523
     -
     - 88.736
     - mV
     - at most 200 mV
     - ss_hot 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Slow range overshoot, slow silicon at 1.95 V
     - 48.197
     -
     - 68.949
     - mV
     - at most 200 mV
     - ss_hot 1.95 V
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Push current at pg 20 ns after a 50 mV input step, fast range
     - 3.9203
     -
     - 3.9203
     - uA
     - at least 100 uA
     - ss_hot fast
     - missed, pending
     - signoff run signoff/ldo.toml, extracted core
   * - Push current at pg 200 ns after a 50 mV input step, slow range
     - 13.347
     -
     - 13.347
     - uA
     - at least 10 uA
     - ss_hot slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Pull current at pg 20 ns after a 50 mV input step, fast range
     - 4.2489
     -
     - 4.2489
     - uA
     - at least 100 uA
     - ss_hot fast
     - missed, pending
     - signoff run signoff/ldo.toml, extracted core
   * - Pull current at pg 200 ns after a 50 mV input step, slow range
     - 13.551
     -
     - 13.551
     - uA
     - at least 10 uA
     - ss_hot slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Push current at pg 200 ns after a 50 mV input step, slow range, ff at 1.70 V
     - 10.876
     -
     - 11.86
     - uA
     - at least 10 uA
     - ff_cold slow 85 C 1.70 V
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Pull current at pg 200 ns after a 50 mV input step, slow range, ff at 1.70 V
     - 11.29
     -
     - 12.268
     - uA
     - at least 10 uA
     - ff_cold slow 85 C 1.70 V
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Tail node voltage at the peak tail current after a 50 mV input step, both ranges
     - 0.14291
     - 0.19025
     - 0.22683
     - V
     - at least 0.15 V
     - ss_cold fast
     - missed, pending
     - signoff run signoff/ldo.toml, extracted core
   * - Output ripple over the last 2 us after each fast range load step
     - 0
     - 6e-06
     - 0.000327
     - mV
     - at most 1 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output ripple over the last 2 us after each slow range load step
     - 0
     - 0
     - 2.4e-05
     - mV
     - at most 1 mV
     - ss_cold
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output ripple over the last 2 us after start-up
     - 0
     - 0
     - 0
     - mV
     - at most 1 mV
     - tt slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output ripple over the last 2 us after start-up with reference and bias 20 us late
     - 0
     - 1e-06
     - 1e-06
     - mV
     - at most 1 mV
     - tt fast
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Output ripple over the last 2 us of each settled window of the use case
     - 1e-06
     - 1.1e-06
     - 3e-06
     - mV
     - at most 1 mV
     - ss_hot
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Whole amplifier tail over the fixed tail at balance
     - 1
     - 1
     - 1
     - A/A
     - at most 4 A/A
     - tt slow
     - met
     - signoff run signoff/ldo.toml, extracted core
   * - Whole amplifier tail over the fixed tail at balance, over mismatch
     - 1
     - 1
     - 1
     - A/A
     - at most 4 A/A
     - tt slow sample 1
     - met
     - signoff run signoff/ldo.toml, extracted core

The output error goal, the larger offset of the output from 1.400 V plus 3 sigma of mismatch,
reaches 25.0 mV against 35 mV (pass, signoff run signoff/ldo.toml, extracted core).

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
     - 0.7738
     - 0.98473
     - 1.179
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
     - 2477
     - no violation (pass)
     - 27 devices and 6 ports match (pass)
     - 169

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
   (benches/step_fast.sp, make datasheet, extracted core). Undershoot / overshoot: tt 138.2 / 104.0
   mV, ss_cold 121.2 / 86.6 mV, ss_hot 173.6 / 126.8 mV, ff_cold 108.0 / 83.8 mV.

.. figure:: loop_gain.png

   Main loop gain and phase at the fb break in the fast range, at 0.05 and 10 mA, tt
   (benches/stb.sp, make datasheet, extracted core). The phase margin is 72.6 deg at 0.05 mA and
   105.4 deg at 10 mA, and the lowest over the six loads of the run is 72.6 deg.

.. figure:: supply_rejection.png

   Supply rejection at full load, tt (benches/psrr.sp, make datasheet, extracted core). At 100 kHz
   it is 19.2 dB in the slow range at 2 mA and 23.3 dB in the fast range at 10 mA.

.. figure:: output_noise.png

   Output noise density in the fast range at 10 mA, tt, with the reference source's 10 kOhm included
   (benches/noise.sp, make datasheet, extracted core). The noise from 100 Hz to 1 MHz is 110.9
   uVrms.

.. figure:: startup.png

   Start-up as vin ramps from 0 to 1.80 V in 10 us from 1 us, in the fast range at 0.05 mA and with
   a 10 mA resistive load, tt (benches/startup.sp, make datasheet, extracted core). The output stays
   within 1.400 V +-35 mV from 8.9 us after the ramp starts, and its highest value is 1.480 V while
   vout follows vin up.

Comparison without the positive-feedback devices
------------------------------------------------

``make compare`` runs the fast step at the four corners on the schematic netlists of the design and
of two copies of ldo_ea. The first copy lacks every device that serves only the loops (both sense
copies, threshold sinks and sensing diodes, the side_a copy and its diode, both links, both added
tails and both series limits). The second has its fixed tail widened until it carries the design's
idle tail current at that corner. The design's undershoot is 16 to 18% below that of the plain
amplifier with the widened tail, and its overshoot 44 to 55% below.

.. list-table:: Fast step, 0.5 to 10 mA in 100 ns (make compare, schematic)
   :header-rows: 1

   * - Corner
     - Figure
     - Design
     - Without the loops
     - Without the loops, tail widened
   * - tt (1.80 V, 27 C, passives typical)
     - fixed tail width (times drawn)
     - 1.00
     - 1.00
     - 1.00
   * -
     - idle tail (uA)
     - 6.29
     - 6.29
     - 6.29
   * -
     - undershoot (mV)
     - 131.2
     - 156.3
     - 156.3
   * -
     - overshoot (mV)
     - 89.1
     - 178.4
     - 178.4
   * -
     - recovery (us)
     - 0.45
     - 0.63
     - 0.63
   * - ss_cold (1.70 V, -20 C, passives high)
     - fixed tail width (times drawn)
     - 1.00
     - 1.00
     - 1.00
   * -
     - idle tail (uA)
     - 6.22
     - 6.22
     - 6.22
   * -
     - undershoot (mV)
     - 114.1
     - 139.6
     - 139.6
   * -
     - overshoot (mV)
     - 70.3
     - 155.2
     - 155.2
   * -
     - recovery (us)
     - 0.46
     - 0.64
     - 0.64
   * - ss_hot (1.70 V, 85 C, passives high)
     - fixed tail width (times drawn)
     - 1.00
     - 1.00
     - 1.00
   * -
     - idle tail (uA)
     - 6.34
     - 6.34
     - 6.34
   * -
     - undershoot (mV)
     - 164.3
     - 196.7
     - 196.7
   * -
     - overshoot (mV)
     - 118.4
     - 209.5
     - 209.5
   * -
     - recovery (us)
     - 0.62
     - 0.86
     - 0.86
   * - ff_cold (1.95 V, -20 C, passives low)
     - fixed tail width (times drawn)
     - 1.00
     - 1.00
     - 1.00
   * -
     - idle tail (uA)
     - 6.23
     - 6.23
     - 6.23
   * -
     - undershoot (mV)
     - 103.4
     - 123.2
     - 123.2
   * -
     - overshoot (mV)
     - 79.0
     - 149.0
     - 149.0
   * -
     - recovery (us)
     - 0.33
     - 0.47
     - 0.47

Behavioural model
-----------------

The real-number SystemVerilog model runs in Verilator. Its gain, bandwidth, slew currents and ground
current are fitted from block simulations at each corner, and the model bench of ``signoff run
signoff/ldo.toml`` compares its fast-range undershoot with that of the extracted core at each
corner.

.. list-table:: Model undershoot against the transistors (signoff run signoff/ldo.toml, model and extracted core)
   :header-rows: 1

   * - Corner
     - Error (%)
     - Limit
   * - tt
     - 9.4
     - at most 20 %
   * - ss_cold
     - 10.8
     - at most 20 %
   * - ss_hot
     - 9.5
     - at most 20 %
   * - ff_cold
     - 8.6
     - at most 20 %

At tt, ``make model CORNER=tt`` gives an undershoot of 125.2 mV for the model and 138.2 mV for the
transistors, an error of 9.4%. Only the undershoot is held to the specification's 20%. The release
is not, and there the model overshoots by 145.7 mV against the transistors' 104.0 mV. A chip
simulation that needs the overshoot takes it from the transistors.

.. figure:: model_step.png

   Fast-range load step at tt, model against transistors (make model CORNER=tt).

The model also records a readout of 1000 column pulses of 1 us every 4 us, which is too long for a
transistor run in CI. The deepest dip is 125.2 mV, and the worst settled error 3.41 mV (make model
CORNER=tt, model).

.. figure:: readout.png

   Dip of vout at each pulse of the readout record, tt (make model CORNER=tt, model).

.. list-table:: Fitted parameters at tt (make model CORNER=tt)
   :header-rows: 1

   * - Parameter
     - Value
   * - amp_gm_slow_us
     - 94.329
   * - amp_gain_slow_vv
     - 228.98
   * - amp_pole_slow_mhz
     - 10.649
   * - amp_cin_slow_pf
     - 0.28741
   * - amp_cout_slow_pf
     - 0.0093365
   * - amp_offset_slow_mv
     - 1.5916
   * - push_current_slow_ua
     - 12.233
   * - pull_current_slow_ua
     - 12.519
   * - ground_current_slow_ua
     - 16.133
   * - preload_current_slow_ua
     - 1.7222e-06
   * - amp_gm_fast_us
     - 154.5
   * - amp_gain_fast_vv
     - 249.33
   * - amp_pole_fast_mhz
     - 14.613
   * - amp_cin_fast_pf
     - 0.30218
   * - amp_cout_fast_pf
     - 0.0093178
   * - amp_offset_fast_mv
     - 1.3502
   * - push_current_fast_ua
     - 21.061
   * - pull_current_fast_ua
     - 20.9
   * - ground_current_fast_ua
     - 50.507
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
     - 17.167 dB at ss_hot slow
     - at least 20 dB
     - stretch row, gates nothing
   * - Push current at pg 20 ns after a 50 mV input step, fast range
     - 3.9203 uA at ss_hot fast
     - at least 100 uA
     - 3.92 uA at pg 20 ns after a 50 mV step at ss_hot (extracted core), against 100 uA, after three recorded attempts (design notes); the sensing node must first reach its threshold, and the series limits that stop the light-load limit cycle cap the peak near 23 uA
   * - Pull current at pg 20 ns after a 50 mV input step, fast range
     - 4.2489 uA at ss_hot fast
     - at least 100 uA
     - 4.25 uA at pg 20 ns after a 50 mV step at ss_hot (extracted core), against 100 uA; same cause as tail_push_fast
   * - Tail node voltage at the peak tail current after a 50 mV input step, both ranges
     - 0.14291 V at ss_cold fast
     - at least 0.15 V
     - 0.143 V at ss_cold in the fast range on the extracted core (block_ea), against 0.15 V, after four recorded attempts (design notes): limits of 15, 18 and 22 um trade it against the slow-range tail rows at ff, and a pair of 120 to 160 um meets it but slows the tails
