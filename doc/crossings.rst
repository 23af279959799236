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

The run below is ``make crossings`` on the schematic netlists of the committed leaves, made on
2026-12-24. Every bench ran and printed every figure at every crossing, so no block stops
working there. The figures were read against the budgets of the architecture and the project's
rows on block benches.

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
     - 9.73 uA at ff_hot, 9.96 uA at ff_cold
     - at least 10 uA (row ``tail_push_slow``, judged at ss_hot)
     - missed at two crossings, listed
   * - Slow pull current 200 ns after a 50 mV step (block_ea)
     - 10.19 uA at ff_hot
     - at least 10 uA (row ``tail_pull_slow``, judged at ss_hot)
     - met
   * - Fast push and pull current 20 ns after a 50 mV step (block_ea)
     - 4.57 and 4.86 uA with ss and the passives low
     - at least 100 uA (rows ``tail_push_fast`` and ``tail_pull_fast``)
     - missed, as at every locked corner (pending)
   * - Tail V_DS at the peak current (block_ea, fast)
     - 0.150 V at ss_cold
     - at least 0.15 V (headroom rule)
     - met with no margin
   * - Pair V_DS at balance (block_ea)
     - 0.766 V at ss_cold, fast
     - at least 0.2 V
     - met
   * - Load V_SG at the peak (block_ea)
     - 0.957 V at ss_cold, fast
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
     - 71.5 deg
     - 4.24 MHz
     - 12.5 dB
     - 153.8 / 129.7 mV
   * - slow
     - 70.4 deg
     - 1.38 MHz
     - 14.9 dB
     - 153.8 / 129.7 mV

The slow-range push current is set by the series limit gated by ibn and by the push tail's
gate drive, and it falls by about 9% from ss to ff at the low supply. The architecture sets the
10 uA figure at ss_hot, where the fast tails are slowest, but in the slow range the ff crossings
are the weaker ones. The case stands in the pending list as ``tail_slow_ff_crossing`` with its
figures. It was not mended here, because any change to the tails' sizes reruns every locked
row and the drawn amplifier.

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
     - 129.82
     - 132.073
     - 110.477
     - 148.137
     - 104.068
     - 158.034
   * - block_ea
     - slow
     - offset_v
     - 7.014345e-01
     - 7.013022e-01
     - 7.018207e-01
     - 7.012908e-01
     - 7.017321e-01
     - 7.012314e-01
   * - block_ea
     - slow
     - offset_mv
     - 1.4345
     - 1.3022
     - 1.8207
     - 1.2908
     - 1.7321
     - 1.2314
   * - block_ea
     - slow
     - iq_balance
     - 1.023724e-05
     - 9.849377e-06
     - 1.029523e-05
     - 9.952697e-06
     - 1.012546e-05
     - 1.044034e-05
   * - block_ea
     - slow
     - side_a_balance
     - 1.277234e+00
     - 1.010503e+00
     - 1.359117e+00
     - 1.180752e+00
     - 1.190764e+00
     - 1.429176e+00
   * - block_ea
     - slow
     - side_b_balance
     - 1.277234e+00
     - 1.010503e+00
     - 1.359117e+00
     - 1.180752e+00
     - 1.190764e+00
     - 1.429176e+00
   * - block_ea
     - slow
     - tail_balance
     - 2.766498e-01
     - 2.215838e-01
     - 3.383302e-01
     - 2.595757e-01
     - 2.995908e-01
     - 2.611659e-01
   * - block_ea
     - slow
     - iq_ea_ua
     - 10.2372
     - 9.84938
     - 10.2952
     - 9.9527
     - 10.1255
     - 10.4403
   * - block_ea
     - slow
     - pair_vds
     - 1.00058
     - 0.788919
     - 1.02079
     - 0.921176
     - 0.891173
     - 1.16801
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
     - 10.6765
     - 10.3794
     - 9.79751
     - 9.9861
     - 10.5752
     - 10.6494
   * - block_ea
     - slow
     - pull_peak_ua
     - 11.0572
     - 10.6713
     - 10.1954
     - 10.4325
     - 10.9135
     - 11.0789
   * - block_ea
     - slow
     - load_vsg_peak
     - 0.734118
     - 0.87324
     - 0.569084
     - 0.712033
     - 0.73452
     - 0.716644
   * - block_ea
     - slow
     - tail_vds_peak
     - 0.220085
     - 0.170463
     - 0.277077
     - 0.209533
     - 0.235909
     - 0.210614
   * - block_ea
     - slow
     - push_due
     - 1.065011e-05
     - 1.035812e-05
     - 9.728620e-06
     - 9.955034e-06
     - 1.055984e-05
     - 1.061445e-05
   * - block_ea
     - slow
     - pull_due
     - 1.105586e-05
     - 1.066178e-05
     - 1.018579e-05
     - 1.042735e-05
     - 1.091310e-05
     - 1.107213e-05
   * - block_ea
     - slow
     - push_due_ua
     - 10.6501
     - 10.3581
     - 9.72862
     - 9.95503
     - 10.5598
     - 10.6145
   * - block_ea
     - slow
     - pull_due_ua
     - 11.0559
     - 10.6618
     - 10.1858
     - 10.4274
     - 10.9131
     - 11.0721
   * - block_ea
     - slow
     - push_cross
     - 2.026976e-06
     - 2.025059e-06
     - 2.030498e-06
     - 2.023706e-06
     - 2.032387e-06
     - 2.023224e-06
   * - block_ea
     - slow
     - pull_cross
     - 1.003166e-05
     - 1.003050e-05
     - 1.003478e-05
     - 1.002801e-05
     - 1.003780e-05
     - 1.002735e-05
   * - block_ea
     - slow
     - push_delay_ns
     - 26.976
     - 25.059
     - 30.498
     - 23.706
     - 32.387
     - 23.224
   * - block_ea
     - slow
     - pull_delay_ns
     - 31.66
     - 30.5
     - 34.78
     - 28.01
     - 37.8
     - 27.35
   * - block_ea
     - fast
     - gm_us
     - 201.897
     - 205.732
     - 175.691
     - 227.728
     - 166.636
     - 239.485
   * - block_ea
     - fast
     - offset_v
     - 7.012566e-01
     - 7.011386e-01
     - 7.015708e-01
     - 7.011592e-01
     - 7.014695e-01
     - 7.011085e-01
   * - block_ea
     - fast
     - offset_mv
     - 1.2566
     - 1.1386
     - 1.5708
     - 1.1592
     - 1.4695
     - 1.1085
   * - block_ea
     - fast
     - iq_balance
     - 1.718556e-05
     - 1.664096e-05
     - 1.730340e-05
     - 1.682489e-05
     - 1.705662e-05
     - 1.742066e-05
   * - block_ea
     - fast
     - side_a_balance
     - 1.233767e+00
     - 9.721523e-01
     - 1.310144e+00
     - 1.140106e+00
     - 1.143994e+00
     - 1.389030e+00
   * - block_ea
     - fast
     - side_b_balance
     - 1.233767e+00
     - 9.721523e-01
     - 1.310144e+00
     - 1.140106e+00
     - 1.143994e+00
     - 1.389030e+00
   * - block_ea
     - fast
     - tail_balance
     - 2.587793e-01
     - 2.056599e-01
     - 3.175591e-01
     - 2.435496e-01
     - 2.789111e-01
     - 2.454541e-01
   * - block_ea
     - fast
     - iq_ea_ua
     - 17.1856
     - 16.641
     - 17.3034
     - 16.8249
     - 17.0566
     - 17.4207
   * - block_ea
     - fast
     - pair_vds
     - 0.974988
     - 0.766492
     - 0.992585
     - 0.896556
     - 0.865083
     - 1.14358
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
     - 18.9591
     - 18.6758
     - 16.9177
     - 18.0233
     - 18.5335
     - 18.9676
   * - block_ea
     - fast
     - pull_peak_ua
     - 19.091
     - 18.3701
     - 17.1625
     - 18.3929
     - 18.484
     - 19.2794
   * - block_ea
     - fast
     - load_vsg_peak
     - 0.828421
     - 0.957184
     - 0.669773
     - 0.800632
     - 0.834689
     - 0.804841
   * - block_ea
     - fast
     - tail_vds_peak
     - 0.1971
     - 0.150216
     - 0.251566
     - 0.18787
     - 0.211027
     - 0.189151
   * - block_ea
     - fast
     - push_due
     - 6.703741e-06
     - 8.207948e-06
     - 4.787947e-06
     - 9.187534e-06
     - 4.565270e-06
     - 1.004623e-05
   * - block_ea
     - fast
     - pull_due
     - 5.468747e-06
     - 5.566189e-06
     - 4.905255e-06
     - 5.994497e-06
     - 4.864137e-06
     - 6.485091e-06
   * - block_ea
     - fast
     - push_due_ua
     - 6.70374
     - 8.20795
     - 4.78795
     - 9.18753
     - 4.56527
     - 10.0462
   * - block_ea
     - fast
     - pull_due_ua
     - 5.46875
     - 5.56619
     - 4.90526
     - 5.9945
     - 4.86414
     - 6.48509
   * - block_ea
     - fast
     - push_cross
     - 2.022359e-06
     - 2.020794e-06
     - 2.024971e-06
     - 2.019871e-06
     - 2.026265e-06
     - 2.019616e-06
   * - block_ea
     - fast
     - pull_cross
     - 1.002523e-05
     - 1.002422e-05
     - 1.002733e-05
     - 1.002264e-05
     - 1.002932e-05
     - 1.002227e-05
   * - block_ea
     - fast
     - push_delay_ns
     - 22.359
     - 20.794
     - 24.971
     - 19.871
     - 26.265
     - 19.616
   * - block_ea
     - fast
     - pull_delay_ns
     - 25.23
     - 24.22
     - 27.33
     - 22.64
     - 29.32
     - 22.27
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
