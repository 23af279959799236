Crossings
=========

The locked corners pair slow transistors with high passives and fast transistors with low
passives. The specification also asks for each block at the crossings that its ranges allow:
slow and cold, fast and hot at the low supply, and transistors against passives at the opposite
extreme. ``make crossings`` runs every block bench (``benches/block_*.sp``) once at each of these
conditions, in both ranges where the bench reads ``rng``, with tt as the reference. It is not
part of CI.

.. list-table:: Conditions
   :header-rows: 1

   * - Name
     - Process
     - Passives
     - Temperature
     - vin
   * - ss_cold
     - ss
     - high
     - -20 C
     - 1.70 V
   * - ff_hot
     - ff
     - low
     - 85 C
     - 1.70 V
   * - ff_cold
     - ff
     - low
     - -20 C
     - 1.70 V
   * - ss_passives_low
     - ss
     - low
     - 85 C
     - 1.70 V
   * - ff_passives_high
     - ff
     - high
     - -20 C
     - 1.95 V

Findings
--------

The table below reads ``make crossings`` on the schematic netlists of the committed leaves
against the budgets of the architecture and the project's rows on block benches. Every bench
runs and prints every figure at every crossing, so no block stops working there.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst crossing
     - Against
     - Result
   * - Cc (block_miller)
     - 4.87 pF with the passives low
     - 5.5 to 7.5 pF in the gm budget
     - below the budget's range, listed
   * - Slow push current 200 ns after a 50 mV step (block_ea)
     - 11.05 uA at ff_hot
     - at least 10 uA
     - met, held by a row
   * - Slow pull current 200 ns after a 50 mV step (block_ea)
     - 11.44 uA at ff_hot
     - at least 10 uA
     - met, held by a row
   * - Fast push and pull current 20 ns after a 50 mV step (block_ea)
     - 4.44 and 4.78 uA with ss and the passives low
     - at least 100 uA (rows ``tail_push_fast`` and ``tail_pull_fast``)
     - missed, as at every locked corner (pending)
   * - Tail V_DS at the peak current (block_ea, fast)
     - 0.143 V at ss_cold
     - at least 0.15 V (headroom rule)
     - missed, listed
   * - Pair V_DS at balance (block_ea)
     - 0.774 V at ss_cold, fast
     - at least 0.2 V
     - met
   * - Load V_SG at the peak (block_ea)
     - 0.990 V at ss_cold, fast
     - below 1.35 V
     - met
   * - Pass gate at 10 mA (block_pass)
     - 0.58 V above gnd at ss_cold
     - at least 0.35 V
     - met
   * - Rz zero (block_miller)
     - 1.27 to 2.16 MHz
     - none set
     - recorded
   * - Bias current ibn change (block_bias)
     - 0.028 %
     - none set
     - recorded

Cc is the MIM capacitor's own spread, 11.7% below typical with the passives low. It is the same
value that the locked ff_cold corner already carries, and every stability row is met there. The
gm budget behind the 5.5 pF floor was checked in the whole circuit at the one crossing that CI
does not run, ff hot at 1.70 V with the passives low, with ``scripts/sim.tcl -corner ff -temp 85
-vin 1.70 -passives low``:

.. list-table:: Whole circuit at ff hot, 1.70 V, passives low (schematic)
   :header-rows: 1

   * - Range
     - Lowest phase margin
     - Unity gain
     - Gain margin
     - Fast step undershoot / overshoot
   * - fast
     - 76.2 deg
     - 3.12 MHz
     - 14.1 dB
     - 154.6 / 126.3 mV
   * - slow
     - 73.9 deg
     - 1.09 MHz
     - 16.4 dB
     - 154.6 / 126.3 mV

With the series limits of the added tails at W = 15 um, the crossings gave a slow-range push
current of 9.73 uA at ff_hot and 9.96 uA at ff_cold, and 8.99 and 9.62 uA with the loads in two
fingers. The limits are therefore 22 um wide (design notes, Slow tails weak at the ff crossings),
and the rows ``tail_push_slow_ff`` and ``tail_pull_slow_ff`` hold both currents at ff with
1.70 V, hot and cold. The wider limits let the fast-range peak draw the tail node lower, so at ss_cold the tail's V_DS at the peak falls from 0.151 to
0.143 V, below the 0.15 V of the headroom rule. The load-step rows at ss_cold keep a wide margin
(114.1 / 70.3 mV on the schematic), and the case stands in the pending list as
``tail_headroom_peak`` with its figure.

Every figure
------------

The table is the unedited output of the same run (``build/crossings/table.rst``, written by
``scripts/crossings.tcl``). Figures are in the units that each bench prints.

.. list-table:: Block benches at the crossings
   :header-rows: 1

   * - Bench
     - Range
     - Figure
     - tt, 27 C, 1.80 V (reference)
     - ss cold, -20 C, 1.70 V
     - ff hot, 85 C, 1.70 V
     - ff cold, -20 C, 1.70 V
     - ss, passives low, 85 C, 1.70 V
     - ff, passives high, -20 C, 1.95 V
   * - block_bias
     - slow
     - ibn_ua
     - 1.10254
     - 1.08487
     - 1.10109
     - 1.09302
     - 1.08913
     - 1.12308
   * - block_bias
     - slow
     - preload_ua
     - 1.72216E-06
     - 1.40353E-06
     - 1.80259E-05
     - 1.41179E-06
     - 9.41416E-06
     - 1.41179E-06
   * - block_bias
     - slow
     - ibias_pin_v
     - 0.812622
     - 0.838067
     - 0.783379
     - 0.798896
     - 0.824196
     - 0.801717
   * - block_bias
     - slow
     - ibias_pin_ua
     - 1.09874
     - 1.08619
     - 1.09166
     - 1.09011
     - 1.08758
     - 1.11483
   * - block_bias
     - slow
     - bias_branch_ua
     - 2.19856
     - 2.1627
     - 2.18622
     - 2.17934
     - 2.1709
     - 2.23933
   * - block_bias
     - slow
     - ibn_node_v
     - 0.513766
     - 0.55948
     - 0.463377
     - 0.519248
     - 0.504045
     - 0.520717
   * - block_bias
     - slow
     - ibn_change_pct
     - 0.0222974
     - 0.0240868
     - 0.0280006
     - 0.0282631
     - 0.0224065
     - 0.0245049
   * - block_bias
     - fast
     - ibn_ua
     - 1.92336
     - 1.88887
     - 1.91601
     - 1.90831
     - 1.89795
     - 1.96138
   * - block_bias
     - fast
     - preload_ua
     - 32.9821
     - 32.9807
     - 32.3827
     - 32.209
     - 32.9581
     - 33.0811
   * - block_bias
     - fast
     - ibias_pin_v
     - 0.812622
     - 0.838067
     - 0.783379
     - 0.798896
     - 0.824196
     - 0.801717
   * - block_bias
     - fast
     - ibias_pin_ua
     - 1.09874
     - 1.08619
     - 1.09166
     - 1.09011
     - 1.08758
     - 1.11483
   * - block_bias
     - fast
     - bias_branch_ua
     - 2.19856
     - 2.1627
     - 2.18622
     - 2.17934
     - 2.17089
     - 2.23934
   * - block_bias
     - fast
     - ibn_node_v
     - 0.550562
     - 0.592179
     - 0.504026
     - 0.551862
     - 0.54512
     - 0.55362
   * - block_bias
     - fast
     - ibn_change_pct
     - 0.0221559
     - 0.0239018
     - 0.0279279
     - 0.0280947
     - 0.022231
     - 0.0243495
   * - block_divider
     - any
     - div_ratio
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.5
   * - block_divider
     - any
     - div_kohm
     - 350.115
     - 387.22
     - 310.795
     - 294.678
     - 305.99
     - 393.301
   * - block_divider
     - any
     - div_ua
     - 3.99868
     - 3.61551
     - 4.50457
     - 4.75095
     - 4.57532
     - 3.55961
   * - block_divider
     - any
     - div_noise_uv
     - 71.529
     - 67.366
     - 75.1634
     - 61.7993
     - 74.6962
     - 67.674
   * - block_divider
     - any
     - div_unit_noise_uv
     - 12.5152
     - 11.7849
     - 13.1526
     - 10.8081
     - 13.0707
     - 11.839
   * - block_ea
     - slow
     - gm_us
     - 111.281
     - 118.103
     - 95.8911
     - 123.468
     - 94.2152
     - 130.708
   * - block_ea
     - slow
     - offset_v
     - 7.015065e-01
     - 7.013050e-01
     - 7.019087e-01
     - 7.014248e-01
     - 7.017010e-01
     - 7.013565e-01
   * - block_ea
     - slow
     - offset_mv
     - 1.5065
     - 1.305
     - 1.9087
     - 1.4248
     - 1.701
     - 1.3565
   * - block_ea
     - slow
     - iq_balance
     - 1.007078e-05
     - 9.721343e-06
     - 1.016562e-05
     - 9.777029e-06
     - 1.001114e-05
     - 1.022526e-05
   * - block_ea
     - slow
     - side_a_balance
     - 1.286901e+00
     - 1.018754e+00
     - 1.368441e+00
     - 1.191479e+00
     - 1.197807e+00
     - 1.439893e+00
   * - block_ea
     - slow
     - side_b_balance
     - 1.286901e+00
     - 1.018754e+00
     - 1.368441e+00
     - 1.191479e+00
     - 1.197807e+00
     - 1.439893e+00
   * - block_ea
     - slow
     - tail_balance
     - 2.767379e-01
     - 2.216636e-01
     - 3.384172e-01
     - 2.596753e-01
     - 2.996583e-01
     - 2.612576e-01
   * - block_ea
     - slow
     - iq_ea_ua
     - 10.0708
     - 9.72134
     - 10.1656
     - 9.77703
     - 10.0111
     - 10.2253
   * - block_ea
     - slow
     - pair_vds
     - 1.01016
     - 0.79709
     - 1.03002
     - 0.931804
     - 0.898149
     - 1.17864
   * - block_ea
     - slow
     - balance_ripple_ua
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - block_ea
     - slow
     - push_peak_ua
     - 13.2055
     - 13.2353
     - 11.181
     - 12.2323
     - 13.1559
     - 13.033
   * - block_ea
     - slow
     - pull_peak_ua
     - 13.4471
     - 13.3179
     - 11.4484
     - 12.5857
     - 13.3394
     - 13.3422
   * - block_ea
     - slow
     - load_vsg_peak
     - 0.751398
     - 0.896834
     - 0.572238
     - 0.722686
     - 0.758811
     - 0.728311
   * - block_ea
     - slow
     - tail_vds_peak
     - 0.212704
     - 0.162865
     - 0.271633
     - 0.203276
     - 0.227232
     - 0.204113
   * - block_ea
     - slow
     - push_due
     - 1.315931e-05
     - 1.319832e-05
     - 1.104902e-05
     - 1.218258e-05
     - 1.311020e-05
     - 1.297573e-05
   * - block_ea
     - slow
     - pull_due
     - 1.344573e-05
     - 1.330367e-05
     - 1.144048e-05
     - 1.258027e-05
     - 1.333940e-05
     - 1.333430e-05
   * - block_ea
     - slow
     - push_due_ua
     - 13.1593
     - 13.1983
     - 11.049
     - 12.1826
     - 13.1102
     - 12.9757
   * - block_ea
     - slow
     - pull_due_ua
     - 13.4457
     - 13.3037
     - 11.4405
     - 12.5803
     - 13.3394
     - 13.3343
   * - block_ea
     - slow
     - push_cross
     - 2.030753e-06
     - 2.028319e-06
     - 2.034341e-06
     - 2.027101e-06
     - 2.036522e-06
     - 2.026493e-06
   * - block_ea
     - slow
     - pull_cross
     - 1.003532e-05
     - 1.003357e-05
     - 1.003835e-05
     - 1.003128e-05
     - 1.004174e-05
     - 1.003050e-05
   * - block_ea
     - slow
     - push_delay_ns
     - 30.753
     - 28.319
     - 34.341
     - 27.101
     - 36.522
     - 26.493
   * - block_ea
     - slow
     - pull_delay_ns
     - 35.32
     - 33.57
     - 38.35
     - 31.28
     - 41.74
     - 30.5
   * - block_ea
     - fast
     - gm_us
     - 179.083
     - 190.794
     - 155.269
     - 197.826
     - 153.482
     - 206.641
   * - block_ea
     - fast
     - offset_v
     - 7.012784e-01
     - 7.010990e-01
     - 7.016333e-01
     - 7.012281e-01
     - 7.014313e-01
     - 7.011680e-01
   * - block_ea
     - fast
     - offset_mv
     - 1.2784
     - 1.099
     - 1.6333
     - 1.2281
     - 1.4313
     - 1.168
   * - block_ea
     - fast
     - iq_balance
     - 1.696165e-05
     - 1.648035e-05
     - 1.712240e-05
     - 1.658913e-05
     - 1.690368e-05
     - 1.713205e-05
   * - block_ea
     - fast
     - side_a_balance
     - 1.243447e+00
     - 9.797559e-01
     - 1.320169e+00
     - 1.150688e+00
     - 1.151182e+00
     - 1.399612e+00
   * - block_ea
     - fast
     - side_b_balance
     - 1.243447e+00
     - 9.797559e-01
     - 1.320169e+00
     - 1.150688e+00
     - 1.151182e+00
     - 1.399612e+00
   * - block_ea
     - fast
     - tail_balance
     - 2.588691e-01
     - 2.057351e-01
     - 3.176537e-01
     - 2.436506e-01
     - 2.789806e-01
     - 2.455474e-01
   * - block_ea
     - fast
     - iq_ea_ua
     - 16.9616
     - 16.4803
     - 17.1224
     - 16.5891
     - 16.9037
     - 17.1321
   * - block_ea
     - fast
     - pair_vds
     - 0.984578
     - 0.774021
     - 1.00252
     - 0.907037
     - 0.872201
     - 1.15406
   * - block_ea
     - fast
     - balance_ripple_ua
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - block_ea
     - fast
     - push_peak_ua
     - 23.491
     - 23.601
     - 18.9617
     - 22.1587
     - 22.7898
     - 23.3503
   * - block_ea
     - fast
     - pull_peak_ua
     - 23.0129
     - 22.2991
     - 18.906
     - 22.1706
     - 22.032
     - 23.2295
   * - block_ea
     - fast
     - load_vsg_peak
     - 0.855124
     - 0.990193
     - 0.674392
     - 0.819047
     - 0.867502
     - 0.824405
   * - block_ea
     - fast
     - tail_vds_peak
     - 0.189544
     - 0.143087
     - 0.246266
     - 0.181234
     - 0.20277
     - 0.182255
   * - block_ea
     - fast
     - push_due
     - 5.698307e-06
     - 7.063432e-06
     - 4.448815e-06
     - 7.687782e-06
     - 4.435270e-06
     - 8.461189e-06
   * - block_ea
     - fast
     - pull_due
     - 5.364467e-06
     - 5.514052e-06
     - 4.824424e-06
     - 5.672809e-06
     - 4.776327e-06
     - 5.975135e-06
   * - block_ea
     - fast
     - push_due_ua
     - 5.69831
     - 7.06343
     - 4.44881
     - 7.68778
     - 4.43527
     - 8.46119
   * - block_ea
     - fast
     - pull_due_ua
     - 5.36447
     - 5.51405
     - 4.82442
     - 5.67281
     - 4.77633
     - 5.97513
   * - block_ea
     - fast
     - push_cross
     - 2.025239e-06
     - 2.023092e-06
     - 2.027864e-06
     - 2.022438e-06
     - 2.029425e-06
     - 2.022122e-06
   * - block_ea
     - fast
     - pull_cross
     - 1.002754e-05
     - 1.002594e-05
     - 1.002956e-05
     - 1.002475e-05
     - 1.003170e-05
     - 1.002434e-05
   * - block_ea
     - fast
     - push_delay_ns
     - 25.239
     - 23.092
     - 27.864
     - 22.438
     - 29.425
     - 22.122
   * - block_ea
     - fast
     - pull_delay_ns
     - 27.54
     - 25.94
     - 29.56
     - 24.75
     - 31.7
     - 24.34
   * - block_miller
     - any
     - cc_pf
     - 5.51297
     - 6.19225
     - 4.87016
     - 4.86994
     - 4.87012
     - 6.19224
   * - block_miller
     - any
     - cd_pf
     - 1.49557
     - 1.67845
     - 1.32276
     - 1.32298
     - 1.3228
     - 1.67846
   * - block_miller
     - any
     - c_total_pf
     - 7.00854
     - 7.8707
     - 6.19292
     - 6.19292
     - 6.19292
     - 7.8707
   * - block_miller
     - any
     - rz_kohm
     - 17.9884
     - 19.9048
     - 15.964
     - 15.1609
     - 15.7181
     - 20.2162
   * - block_miller
     - any
     - zero_mhz
     - 1.60488
     - 1.29126
     - 2.04708
     - 2.15562
     - 2.07912
     - 1.27137
   * - block_pass
     - any
     - gate_10ma
     - 8.363624e-01
     - 5.811665e-01
     - 9.020789e-01
     - 6.904898e-01
     - 7.694996e-01
     - 9.890487e-01
   * - block_pass
     - any
     - gate_2ma
     - 9.960017e-01
     - 7.261294e-01
     - 1.090286e+00
     - 8.356590e-01
     - 9.525515e-01
     - 1.131585e+00
   * - block_pass
     - any
     - gate_0p5ma
     - 1.092818e+00
     - 8.091845e-01
     - 1.205911e+00
     - 9.201059e-01
     - 1.064976e+00
     - 1.215666e+00
   * - block_pass
     - any
     - gate_0p05ma
     - 1.246976e+00
     - 9.375957e-01
     - 1.391020e+00
     - 1.051910e+00
     - 1.243890e+00
     - 1.347202e+00
   * - block_pass
     - any
     - source_gate_10ma
     - 9.626380e-01
     - 1.117833e+00
     - 7.969210e-01
     - 1.008510e+00
     - 9.295000e-01
     - 9.599510e-01
   * - block_pass
     - any
     - source_gate_2ma
     - 8.037980e-01
     - 9.736710e-01
     - 6.095100e-01
     - 8.641410e-01
     - 7.472480e-01
     - 8.182100e-01
   * - block_pass
     - any
     - source_gate_0p5ma
     - 7.071300e-01
     - 8.907660e-01
     - 4.940400e-01
     - 7.798440e-01
     - 6.349700e-01
     - 7.342800e-01
   * - block_pass
     - any
     - source_gate_0p05ma
     - 5.530150e-01
     - 7.623990e-01
     - 3.089750e-01
     - 6.480850e-01
     - 4.561050e-01
     - 6.027950e-01
   * - block_pass
     - any
     - transconductance
     - 7.200987e-04
     - 8.667855e-04
     - 6.031012e-04
     - 8.402610e-04
     - 6.343054e-04
     - 8.413293e-04
   * - block_pass
     - any
     - i_dropout_ma
     - 38.6257
     - 29.5031
     - 47.3325
     - 40.5646
     - 37.1783
     - 40.5646
   * - block_pass
     - any
     - vsg_10ma
     - 0.962638
     - 1.11783
     - 0.796921
     - 1.00851
     - 0.9295
     - 0.959951
   * - block_pass
     - any
     - vsg_0p5ma
     - 0.70713
     - 0.890766
     - 0.49404
     - 0.779844
     - 0.63497
     - 0.73428
   * - block_pass
     - any
     - vsg_0p05ma
     - 0.553015
     - 0.762399
     - 0.308975
     - 0.648085
     - 0.456105
     - 0.602795
   * - block_pass
     - any
     - gm_0p05ma_ms
     - 0.720099
     - 0.866785
     - 0.603101
     - 0.840261
     - 0.634305
     - 0.841329
   * - block_pass
     - any
     - cgate_pf
     - 1.23662
     - 1.24655
     - 1.25244
     - 1.26888
     - 1.22105
     - 1.25943
   * - block_pass
     - any
     - cgate_0p05ma_pf
     - 0.917685
     - 0.921809
     - 0.929078
     - 0.967849
     - 0.875472
     - 0.970895
   * - block_pass
     - any
     - gate_swing_v
     - 0.255508
     - 0.227067
     - 0.302881
     - 0.228666
     - 0.29453
     - 0.225671
   * - block_pass
     - any
     - gate_swing_slow_v
     - 0.250783
     - 0.211272
     - 0.300535
     - 0.216056
     - 0.291143
     - 0.215415
