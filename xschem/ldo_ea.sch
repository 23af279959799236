v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error amplifier} -1360 -760 0 0 0.4 0.4 {}
C {iopin.sym} -1360 -620 0 1 {name=p_vin lab=vin}
C {iopin.sym} -1360 300 0 1 {name=p_gnd lab=gnd}
C {iopin.sym} -1360 -300 0 1 {name=p_fb lab=fb}
C {iopin.sym} -1360 -240 0 1 {name=p_ref lab=ref}
C {iopin.sym} 1440 -140 0 0 {name=p_pg lab=pg}
C {iopin.sym} -1360 100 0 1 {name=p_ibn lab=ibn}
C {sky130_fd_pr/nfet_01v8.sym} -1180 180 0 0 {name=m_bias W=4 L=4 nf=4}
T {ibn diode} -1150 210 0 0 0.15 0.15 {}
N -1160 180 -1160 210 {}
N -1160 210 -1160 300 {}
N -1200 180 -1260 180 {}
N -1260 180 -1260 100 {}
N -1360 100 -1260 100 {}
N -1260 100 -1160 100 {}
N -1160 100 -1160 150 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -940 -520 0 0 {name=m_side_a_copy W=1.25 L=1.5 nf=1}
T {a sixth of the push side,
long for matching} -910 -490 0 0 0.15 0.15 {}
N -920 -520 -920 -550 {}
N -920 -550 -920 -620 {}
C {lab_pin.sym} -960 -520 0 0 {name=l_side_a_1 sig_type=std_logic lab=side_a}
C {sky130_fd_pr/nfet_01v8.sym} -940 180 0 0 {name=m_side_a_diode W=2 L=0.5 nf=1}
T {push side diode} -910 210 0 0 0.15 0.15 {}
N -920 180 -920 210 {}
N -920 210 -920 300 {}
N -960 180 -1020 180 {}
N -1020 180 -1020 100 {}
N -920 -490 -920 100 {}
N -920 100 -920 150 {}
N -1020 100 -920 100 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 180 0 0 {name=m_pull_threshold W=3 L=0.5 nf=1}
T {1.5 times the copy,
threshold at 1.5 to 1} -670 210 0 0 0.15 0.15 {}
N -680 180 -680 210 {}
N -680 210 -680 300 {}
N -920 100 -780 100 {}
N -780 100 -780 180 {}
N -780 180 -720 180 {}
C {lab_wire.sym} -860 100 0 0 {name=l_side_a_copy_2 sig_type=std_logic lab=side_a_copy}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -520 0 0 {name=m_pull_sense_copy W=1.25 L=1.5 nf=1}
T {a sixth of the pull side} -670 -490 0 0 0.15 0.15 {}
N -680 -520 -680 -550 {}
N -680 -550 -680 -620 {}
C {lab_pin.sym} -720 -520 0 0 {name=l_side_b_3 sig_type=std_logic lab=side_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 180 0 0 {name=m_pull_sense W=0.5 L=0.15 nf=1}
T {sensing diode, a sixteenth
of the added tail} -430 210 0 0 0.15 0.15 {}
N -440 180 -440 210 {}
N -440 210 -440 300 {}
N -680 -490 -680 80 {}
N -680 80 -680 150 {}
N -480 180 -540 180 {}
N -540 180 -540 80 {}
C {sky130_fd_pr/res_generic_m1.sym} -340 10 2 0 {name=r_link_pull W=0.5 L=0.5}
T {pull loop break} -325 20 0 0 0.15 0.15 {}
N -680 80 -540 80 {}
N -540 80 -440 80 {}
N -440 80 -340 80 {}
N -340 80 -340 40 {}
N -440 150 -440 80 {}
C {lab_wire.sym} -600 80 0 0 {name=l_pull_sense_4 sig_type=std_logic lab=pull_sense}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -220 -20 0 0 {name=m_pull_tail W=8 L=0.15 nf=4 body=gnd}
T {short, so that its gate
is a small load} -190 10 0 0 0.15 0.15 {}
N -340 -20 -240 -20 {}
C {lab_wire.sym} -290 -20 0 0 {name=l_pull_gate_5 sig_type=std_logic lab=pull_gate}
C {sky130_fd_pr/nfet_01v8.sym} -220 180 0 0 {name=m_pull_limit W=88 L=0.5 nf=8}
T {ends the burst near
70 uA at ss_hot} -190 210 0 0 0.15 0.15 {}
N -200 180 -200 210 {}
N -200 210 -200 300 {}
C {lab_pin.sym} -240 180 0 0 {name=l_ibn_6 sig_type=std_logic lab=ibn}
N -200 10 -200 150 {}
C {lab_wire.sym} -200 90 0 0 {name=l_pull_limit_7 sig_type=std_logic lab=pull_limit}
C {sky130_fd_pr/nfet_01v8.sym} 20 180 0 0 {name=m_tail W=16 L=4 nf=16}
T {four times ibn,
sets gm at balance} 50 210 0 0 0.15 0.15 {}
N 40 180 40 210 {}
N 40 210 40 300 {}
C {lab_pin.sym} 0 180 0 0 {name=l_ibn_8 sig_type=std_logic lab=ibn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 -20 0 1 {name=m_push_tail W=8 L=0.15 nf=4 body=gnd}
T {short, so that its gate
is a small load} 270 10 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 180 0 0 {name=m_push_limit W=88 L=0.5 nf=8}
T {ends the burst near
70 uA at ss_hot} 290 210 0 0 0.15 0.15 {}
N 280 180 280 210 {}
N 280 210 280 300 {}
C {lab_pin.sym} 240 180 0 0 {name=l_ibn_9 sig_type=std_logic lab=ibn}
N 280 10 280 150 {}
C {lab_wire.sym} 280 90 0 0 {name=l_push_limit_10 sig_type=std_logic lab=push_limit}
C {sky130_fd_pr/res_generic_m1.sym} 420 10 2 1 {name=r_link_push W=0.5 L=0.5}
T {push loop break} 435 45 0 0 0.15 0.15 {}
N 420 -20 320 -20 {}
C {lab_wire.sym} 410 -20 0 0 {name=l_push_gate_11 sig_type=std_logic lab=push_gate}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -300 -240 0 0 {name=m_in_fb W=80 L=1 nf=4 body=gnd}
T {weak inversion,
80 um2 for offset} -270 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} -320 -240 0 0 {name=l_fb_12 sig_type=std_logic lab=fb}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 420 -240 0 0 {name=m_in_ref W=80 L=1 nf=4 body=gnd}
T {weak inversion,
80 um2 for offset} 450 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -240 0 0 {name=l_ref_13 sig_type=std_logic lab=ref}
N -280 -210 -280 -140 {}
N 440 -210 440 -140 {}
N -280 -140 -200 -140 {}
N -200 -140 40 -140 {}
N 40 -140 280 -140 {}
N 280 -140 440 -140 {}
N -200 -50 -200 -140 {}
N 40 150 40 -140 {}
N 280 -50 280 -140 {}
C {lab_wire.sym} -80 -140 0 0 {name=l_tail_14 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -520 0 0 {name=m_load_a W=5 L=1 nf=2}
T {v_sg 1.2 v at the peak,
ss_cold; fingers as
the copies} -270 -490 0 0 0.15 0.15 {}
N -280 -520 -280 -550 {}
N -280 -550 -280 -620 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -520 0 0 {name=m_cross_a W=1 L=1 nf=1}
T {k of 0.2, damps the
ringing after a burst} -30 -490 0 0 0.15 0.15 {}
N -40 -520 -40 -550 {}
N -40 -550 -40 -620 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -520 0 0 {name=m_cross_b W=1 L=1 nf=1}
T {k of 0.2, damps the
ringing after a burst} 210 -490 0 0 0.15 0.15 {}
N 200 -520 200 -550 {}
N 200 -550 200 -620 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -520 0 0 {name=m_load_b W=5 L=1 nf=2}
T {v_sg 1.2 v at the peak,
ss_cold; fingers as
the copies} 450 -490 0 0 0.15 0.15 {}
N 440 -520 440 -550 {}
N 440 -550 440 -620 {}
N -320 -520 -340 -520 {}
N -340 -520 -340 -440 {}
N -340 -440 -280 -440 {}
N -280 -490 -280 -440 {}
N -280 -440 -280 -270 {}
N -40 -490 -40 -440 {}
N -280 -440 -40 -440 {}
N -40 -440 140 -440 {}
N 140 -440 140 -520 {}
N 140 -520 160 -520 {}
C {lab_wire.sym} -280 -330 0 0 {name=l_side_a_15 sig_type=std_logic lab=side_a}
C {sky130_fd_pr/res_generic_m1.sym} 300 -380 0 0 {name=r_link_load W=0.5 L=0.5}
T {load loop break} 290 -400 0 1 0.15 0.15 {}
N 200 -490 200 -440 {}
N 200 -440 300 -440 {}
N 300 -440 380 -440 {}
N 380 -440 440 -440 {}
N 300 -410 300 -440 {}
N 400 -520 380 -520 {}
N 380 -520 380 -440 {}
N 440 -490 440 -440 {}
N 440 -440 440 -270 {}
C {lab_wire.sym} 440 -330 0 0 {name=l_side_b_16 sig_type=std_logic lab=side_b}
N 300 -350 300 -340 {}
N 300 -340 -100 -340 {}
N -100 -340 -100 -520 {}
N -100 -520 -80 -520 {}
C {lab_wire.sym} 100 -340 0 0 {name=l_load_gate_17 sig_type=std_logic lab=load_gate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -520 0 0 {name=m_push_sense_copy W=1.25 L=1.5 nf=1}
T {a sixth of the push side} 690 -490 0 0 0.15 0.15 {}
N 680 -520 680 -550 {}
N 680 -550 680 -620 {}
C {lab_pin.sym} 640 -520 0 0 {name=l_side_a_18 sig_type=std_logic lab=side_a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 180 0 0 {name=m_push_sense W=0.55 L=0.15 nf=1}
T {sensing diode, wider than
the pull side's to damp
the release} 550 210 0 0 0.15 0.15 {}
N 540 180 540 210 {}
N 540 210 540 300 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 180 0 1 {name=m_push_threshold W=3 L=0.5 nf=1}
T {1.5 times the copy,
threshold at 1.5 to 1} 750 210 0 1 0.15 0.15 {}
N 760 180 760 210 {}
N 760 210 760 300 {}
N 500 180 440 180 {}
N 440 180 440 80 {}
N 420 40 420 80 {}
N 420 80 440 80 {}
N 440 80 540 80 {}
N 540 80 680 80 {}
N 680 80 760 80 {}
N 760 80 760 150 {}
N 540 150 540 80 {}
N 680 -490 680 80 {}
C {lab_wire.sym} 600 80 0 0 {name=l_push_sense_19 sig_type=std_logic lab=push_sense}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -520 0 0 {name=m_pull_copy W=5 L=1 nf=2}
T {pull copy, 1 to 1,
fingers as the load} 1070 -490 0 0 0.15 0.15 {}
N 1060 -520 1060 -550 {}
N 1060 -550 1060 -620 {}
C {lab_pin.sym} 1020 -520 0 0 {name=l_side_b_20 sig_type=std_logic lab=side_b}
C {sky130_fd_pr/nfet_01v8.sym} 1040 180 0 0 {name=m_pull_diode W=4 L=1 nf=1}
T {pull diode, 4 um2
for the output's offset} 1070 210 0 0 0.15 0.15 {}
N 1060 180 1060 210 {}
N 1060 210 1060 300 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -520 0 0 {name=m_push W=5 L=1 nf=2}
T {push, 1 to 1,
fingers as the load} 1310 -490 0 0 0.15 0.15 {}
N 1300 -520 1300 -550 {}
N 1300 -550 1300 -620 {}
C {lab_pin.sym} 1260 -520 0 0 {name=l_side_a_21 sig_type=std_logic lab=side_a}
C {sky130_fd_pr/nfet_01v8.sym} 1280 180 0 0 {name=m_pull W=3.6 L=1 nf=1}
T {0.9 of the diode, centres
the offset against the
pull copy's longer drain} 1310 210 0 0 0.15 0.15 {}
N 1300 180 1300 210 {}
N 1300 210 1300 300 {}
N 1020 180 960 180 {}
N 960 180 960 100 {}
N 960 100 1060 100 {}
N 1060 100 1200 100 {}
N 1200 100 1200 180 {}
N 1200 180 1260 180 {}
N 1060 -490 1060 100 {}
N 1060 100 1060 150 {}
C {lab_wire.sym} 1140 100 0 0 {name=l_pull_mirror_22 sig_type=std_logic lab=pull_mirror}
N 1300 -490 1300 -140 {}
N 1300 -140 1300 150 {}
N 1300 -140 1440 -140 {}
N -1360 -620 2620 -620 {}
N -1360 300 2620 300 {}
C {lab_pin.sym} 800 180 0 1 {name=l_side_b_copy_23 sig_type=std_logic lab=side_b_copy}
T {clamp reference} 1560 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -520 0 0 {name=m_clamp_mirror W=2 L=2 nf=1}
T {twice the source} 1630 -490 0 0 0.15 0.15 {}
N 1620 -550 1620 -620 {}
N 1620 -520 1620 -550 {}
N 1580 -520 1560 -520 {}
N 1560 -520 1560 -460 {}
N 1560 -460 1620 -460 {}
N 1620 -490 1620 -460 {}
N 1620 -460 1620 150 {}
C {lab_wire.sym} 1620 -300 0 0 {name=l_clamp_bias_24 sig_type=std_logic lab=clamp_bias}
C {sky130_fd_pr/nfet_01v8.sym} 1600 180 0 0 {name=m_clamp_sink W=1 L=8 nf=1}
T {an eighth of ibn} 1630 210 0 0 0.15 0.15 {}
N 1620 180 1620 210 {}
N 1620 210 1620 300 {}
C {lab_pin.sym} 1580 180 0 0 {name=l_ibn_25 sig_type=std_logic lab=ibn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -520 0 0 {name=m_clamp_source W=1 L=2 nf=1}
T {a sixteenth of ibn
into the replicas} 1870 -490 0 0 0.15 0.15 {}
N 1860 -550 1860 -620 {}
N 1860 -520 1860 -550 {}
C {lab_pin.sym} 1820 -520 0 0 {name=l_clamp_bias_26 sig_type=std_logic lab=clamp_bias}
N 1860 -490 1860 -250 {}
C {lab_wire.sym} 1860 -380 0 0 {name=l_clamp_gate_27 sig_type=std_logic lab=clamp_gate}
C {sky130_fd_pr/nfet3_01v8.sym} 1840 -200 0 0 {name=m_clamp_follower_replica W=1 L=1 nf=1 body=gnd}
T {replica of the clamps
at a third of their current} 1870 -170 0 0 0.15 0.15 {}
N 1820 -200 1800 -200 {}
N 1800 -200 1800 -250 {}
N 1800 -250 1860 -250 {}
N 1860 -250 1860 -230 {}
N 1860 -170 1860 120 {}
C {lab_wire.sym} 1860 -40 0 0 {name=l_clamp_ref_28 sig_type=std_logic lab=clamp_ref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 180 0 0 {name=m_clamp_replica W=12 L=0.15 nf=6}
T {replica of an added tail
at a fourteenth of its
1 uA density, 0.1 V lower} 1870 210 0 0 0.15 0.15 {}
N 1860 120 1860 150 {}
N 1820 180 1800 180 {}
N 1800 180 1800 120 {}
N 1800 120 1860 120 {}
N 1860 180 1860 210 {}
N 1860 210 1860 300 {}
T {clamps} 2060 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 0 0 0 {name=m_pull_clamp W=3 L=1 nf=1 body=gnd}
T {holds pull_sense 0.1 V
below its tail's 1 uA gate} 2110 -70 0 0 0.15 0.15 {}
N 2100 -30 2100 -620 {}
C {lab_pin.sym} 2060 0 0 0 {name=l_clamp_gate_29 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 2100 30 0 1 {name=l_pull_sense_30 sig_type=std_logic lab=pull_sense}
C {sky130_fd_pr/nfet3_01v8.sym} 2320 0 0 0 {name=m_push_clamp W=3 L=1 nf=1 body=gnd}
T {holds push_sense 0.1 V
below its tail's 1 uA gate} 2350 -70 0 0 0.15 0.15 {}
N 2340 -30 2340 -620 {}
C {lab_pin.sym} 2300 0 0 0 {name=l_clamp_gate_31 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 2340 30 0 1 {name=l_push_sense_32 sig_type=std_logic lab=push_sense}
T {push threshold} 2540 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 -520 0 0 {name=m_side_b_copy W=1.25 L=1.5 nf=1}
T {a sixth of the pull side} 2590 -490 0 0 0.15 0.15 {}
N 2580 -550 2580 -620 {}
N 2580 -520 2580 -550 {}
C {lab_pin.sym} 2540 -520 0 0 {name=l_side_b_33 sig_type=std_logic lab=side_b}
N 2580 -490 2580 150 {}
C {lab_wire.sym} 2580 -200 0 0 {name=l_side_b_copy_34 sig_type=std_logic lab=side_b_copy}
C {sky130_fd_pr/nfet_01v8.sym} 2560 180 0 0 {name=m_side_b_diode W=2 L=0.5 nf=1}
T {pull side diode} 2590 210 0 0 0.15 0.15 {}
N 2580 180 2580 210 {}
N 2580 210 2580 300 {}
N 2540 180 2520 180 {}
N 2520 180 2520 100 {}
N 2520 100 2580 100 {}
