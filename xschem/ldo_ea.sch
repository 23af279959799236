v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schematic.tcl from cells/ldo_ea.tcl} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 -80 0 0 {name=p_vin lab=vin}
C {iopin.sym} -200 -40 0 0 {name=p_gnd lab=gnd}
C {iopin.sym} -200 0 0 0 {name=p_fb lab=fb}
C {iopin.sym} -200 40 0 0 {name=p_ref lab=ref}
C {iopin.sym} -200 80 0 0 {name=p_pg lab=pg}
C {iopin.sym} -200 120 0 0 {name=p_ibn lab=ibn}
T {tail bias} 0 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=m_bias W=4 L=4 nf=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {ibn diode} 0 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=m_tail W=16 L=4 nf=16}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {four times ibn, sets gm at balance} 320 50 0 0 0.15 0.15 {}
T {input pair} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=m_in_fb W=80 L=1 nf=4}
C {lab_pin.sym} 20 210 0 0 {name=l9 sig_type=std_logic lab=side_a}
C {lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 240 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {weak inversion, 80 um2 for offset} 0 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 240 0 0 {name=m_in_ref W=80 L=1 nf=4}
C {lab_pin.sym} 340 210 0 0 {name=l13 sig_type=std_logic lab=side_b}
C {lab_pin.sym} 300 240 0 0 {name=l14 sig_type=std_logic lab=ref}
C {lab_pin.sym} 340 270 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 240 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {weak inversion, 80 um2 for offset} 320 290 0 0 0.15 0.15 {}
T {boost load} 0 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=m_load_a W=5 L=1 nf=1}
C {lab_pin.sym} 20 510 0 0 {name=l17 sig_type=std_logic lab=side_a}
C {lab_pin.sym} -20 480 0 0 {name=l18 sig_type=std_logic lab=side_a}
C {lab_pin.sym} 20 450 0 0 {name=l19 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 480 0 0 {name=l20 sig_type=std_logic lab=vin}
T {v_sg 1.2 v at the peak, ss_cold} 0 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 480 0 0 {name=m_load_b W=5 L=1 nf=1}
C {lab_pin.sym} 340 510 0 0 {name=l21 sig_type=std_logic lab=side_b}
C {lab_pin.sym} 300 480 0 0 {name=l22 sig_type=std_logic lab=side_b}
C {lab_pin.sym} 340 450 0 0 {name=l23 sig_type=std_logic lab=vin}
C {lab_pin.sym} 340 480 0 0 {name=l24 sig_type=std_logic lab=vin}
T {v_sg 1.2 v at the peak, ss_cold} 320 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 480 0 0 {name=m_cross_a W=2.5 L=1 nf=1}
C {lab_pin.sym} 660 510 0 0 {name=l25 sig_type=std_logic lab=side_a}
C {lab_pin.sym} 620 480 0 0 {name=l26 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 660 450 0 0 {name=l27 sig_type=std_logic lab=vin}
C {lab_pin.sym} 660 480 0 0 {name=l28 sig_type=std_logic lab=vin}
T {k of 0.5} 640 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 480 0 0 {name=m_cross_b W=2.5 L=1 nf=1}
C {lab_pin.sym} 980 510 0 0 {name=l29 sig_type=std_logic lab=side_b}
C {lab_pin.sym} 940 480 0 0 {name=l30 sig_type=std_logic lab=side_a}
C {lab_pin.sym} 980 450 0 0 {name=l31 sig_type=std_logic lab=vin}
C {lab_pin.sym} 980 480 0 0 {name=l32 sig_type=std_logic lab=vin}
T {k of 0.5} 960 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_m1.sym} 1280 480 0 0 {name=r_link_load W=0.5 L=0.5}
C {lab_pin.sym} 1280 450 0 0 {name=l33 sig_type=std_logic lab=side_b}
C {lab_pin.sym} 1280 510 0 0 {name=l34 sig_type=std_logic lab=load_gate}
T {load loop break} 1280 530 0 0 0.15 0.15 {}
T {output mirrors} 0 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=m_push W=5 L=1 nf=1}
C {lab_pin.sym} 20 750 0 0 {name=l35 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 720 0 0 {name=l36 sig_type=std_logic lab=side_a}
C {lab_pin.sym} 20 690 0 0 {name=l37 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 720 0 0 {name=l38 sig_type=std_logic lab=vin}
T {push, 1 to 1} 0 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 720 0 0 {name=m_pull_copy W=5 L=1 nf=1}
C {lab_pin.sym} 340 750 0 0 {name=l39 sig_type=std_logic lab=pull_mirror}
C {lab_pin.sym} 300 720 0 0 {name=l40 sig_type=std_logic lab=side_b}
C {lab_pin.sym} 340 690 0 0 {name=l41 sig_type=std_logic lab=vin}
C {lab_pin.sym} 340 720 0 0 {name=l42 sig_type=std_logic lab=vin}
T {pull copy, 1 to 1} 320 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 720 0 0 {name=m_pull_diode W=2 L=0.5 nf=1}
C {lab_pin.sym} 660 690 0 0 {name=l43 sig_type=std_logic lab=pull_mirror}
C {lab_pin.sym} 620 720 0 0 {name=l44 sig_type=std_logic lab=pull_mirror}
C {lab_pin.sym} 660 750 0 0 {name=l45 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 660 720 0 0 {name=l46 sig_type=std_logic lab=gnd}
T {pull diode} 640 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 720 0 0 {name=m_pull W=2 L=0.5 nf=1}
C {lab_pin.sym} 980 690 0 0 {name=l47 sig_type=std_logic lab=pg}
C {lab_pin.sym} 940 720 0 0 {name=l48 sig_type=std_logic lab=pull_mirror}
C {lab_pin.sym} 980 750 0 0 {name=l49 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 720 0 0 {name=l50 sig_type=std_logic lab=gnd}
T {pull, 1 to 1} 960 770 0 0 0.15 0.15 {}
T {push loop} 0 890 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=m_push_sense_copy W=2.5 L=1 nf=1}
C {lab_pin.sym} 20 990 0 0 {name=l51 sig_type=std_logic lab=push_sense}
C {lab_pin.sym} -20 960 0 0 {name=l52 sig_type=std_logic lab=side_a}
C {lab_pin.sym} 20 930 0 0 {name=l53 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 960 0 0 {name=l54 sig_type=std_logic lab=vin}
T {half of the push side} 0 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 960 0 0 {name=m_push_threshold W=3 L=0.5 nf=1}
C {lab_pin.sym} 340 930 0 0 {name=l55 sig_type=std_logic lab=push_sense}
C {lab_pin.sym} 300 960 0 0 {name=l56 sig_type=std_logic lab=pull_mirror}
C {lab_pin.sym} 340 990 0 0 {name=l57 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 340 960 0 0 {name=l58 sig_type=std_logic lab=gnd}
T {1.5 of the pull side, three times the copy} 320 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 960 0 0 {name=m_push_sense W=1 L=0.5 nf=1}
C {lab_pin.sym} 660 930 0 0 {name=l59 sig_type=std_logic lab=push_sense}
C {lab_pin.sym} 620 960 0 0 {name=l60 sig_type=std_logic lab=push_sense}
C {lab_pin.sym} 660 990 0 0 {name=l61 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 660 960 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {sensing diode} 640 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_m1.sym} 960 960 0 0 {name=r_link_push W=0.5 L=0.5}
C {lab_pin.sym} 960 930 0 0 {name=l63 sig_type=std_logic lab=push_sense}
C {lab_pin.sym} 960 990 0 0 {name=l64 sig_type=std_logic lab=push_gate}
T {push loop break} 960 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 960 0 0 {name=m_push_tail W=4 L=0.5 nf=2}
C {lab_pin.sym} 1300 930 0 0 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1260 960 0 0 {name=l66 sig_type=std_logic lab=push_gate}
C {lab_pin.sym} 1300 990 0 0 {name=l67 sig_type=std_logic lab=push_limit}
C {lab_pin.sym} 1300 960 0 0 {name=l68 sig_type=std_logic lab=gnd}
T {m of 4, gain 1.5 at 50 mV} 1280 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=m_push_limit W=15 L=0.5 nf=2}
C {lab_pin.sym} 1620 930 0 0 {name=l69 sig_type=std_logic lab=push_limit}
C {lab_pin.sym} 1580 960 0 0 {name=l70 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1620 990 0 0 {name=l71 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1620 960 0 0 {name=l72 sig_type=std_logic lab=gnd}
T {peak near 30 uA, ends the burst} 1600 1010 0 0 0.15 0.15 {}
T {pull loop} 0 1370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=m_side_a_copy W=2.5 L=1 nf=1}
C {lab_pin.sym} 20 1470 0 0 {name=l73 sig_type=std_logic lab=side_a_copy}
C {lab_pin.sym} -20 1440 0 0 {name=l74 sig_type=std_logic lab=side_a}
C {lab_pin.sym} 20 1410 0 0 {name=l75 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 1440 0 0 {name=l76 sig_type=std_logic lab=vin}
T {half of the push side} 0 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1440 0 0 {name=m_side_a_diode W=2 L=0.5 nf=1}
C {lab_pin.sym} 340 1410 0 0 {name=l77 sig_type=std_logic lab=side_a_copy}
C {lab_pin.sym} 300 1440 0 0 {name=l78 sig_type=std_logic lab=side_a_copy}
C {lab_pin.sym} 340 1470 0 0 {name=l79 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 340 1440 0 0 {name=l80 sig_type=std_logic lab=gnd}
T {push side diode} 320 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1440 0 0 {name=m_pull_sense_copy W=2.5 L=1 nf=1}
C {lab_pin.sym} 660 1470 0 0 {name=l81 sig_type=std_logic lab=pull_sense}
C {lab_pin.sym} 620 1440 0 0 {name=l82 sig_type=std_logic lab=side_b}
C {lab_pin.sym} 660 1410 0 0 {name=l83 sig_type=std_logic lab=vin}
C {lab_pin.sym} 660 1440 0 0 {name=l84 sig_type=std_logic lab=vin}
T {half of the pull side} 640 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1440 0 0 {name=m_pull_threshold W=6 L=0.5 nf=1}
C {lab_pin.sym} 980 1410 0 0 {name=l85 sig_type=std_logic lab=pull_sense}
C {lab_pin.sym} 940 1440 0 0 {name=l86 sig_type=std_logic lab=side_a_copy}
C {lab_pin.sym} 980 1470 0 0 {name=l87 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 980 1440 0 0 {name=l88 sig_type=std_logic lab=gnd}
T {1.5 of the push side, three times the copy} 960 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1440 0 0 {name=m_pull_sense W=1 L=0.5 nf=1}
C {lab_pin.sym} 1300 1410 0 0 {name=l89 sig_type=std_logic lab=pull_sense}
C {lab_pin.sym} 1260 1440 0 0 {name=l90 sig_type=std_logic lab=pull_sense}
C {lab_pin.sym} 1300 1470 0 0 {name=l91 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1300 1440 0 0 {name=l92 sig_type=std_logic lab=gnd}
T {sensing diode} 1280 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_m1.sym} 1600 1440 0 0 {name=r_link_pull W=0.5 L=0.5}
C {lab_pin.sym} 1600 1410 0 0 {name=l93 sig_type=std_logic lab=pull_sense}
C {lab_pin.sym} 1600 1470 0 0 {name=l94 sig_type=std_logic lab=pull_gate}
T {pull loop break} 1600 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1680 0 0 {name=m_pull_tail W=4 L=0.5 nf=2}
C {lab_pin.sym} 20 1650 0 0 {name=l95 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1680 0 0 {name=l96 sig_type=std_logic lab=pull_gate}
C {lab_pin.sym} 20 1710 0 0 {name=l97 sig_type=std_logic lab=pull_limit}
C {lab_pin.sym} 20 1680 0 0 {name=l98 sig_type=std_logic lab=gnd}
T {m of 4, gain 1.5 at 50 mV} 0 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1680 0 0 {name=m_pull_limit W=15 L=0.5 nf=2}
C {lab_pin.sym} 340 1650 0 0 {name=l99 sig_type=std_logic lab=pull_limit}
C {lab_pin.sym} 300 1680 0 0 {name=l100 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 340 1710 0 0 {name=l101 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 340 1680 0 0 {name=l102 sig_type=std_logic lab=gnd}
T {peak near 30 uA, ends the burst} 320 1730 0 0 0.15 0.15 {}
T {wire loads} 0 1850 0 0 0.3 0.3 {}
C {capa.sym} 0 1920 0 0 {name=c_side_a value=8f}
C {lab_pin.sym} 0 1890 0 0 {name=l103 sig_type=std_logic lab=side_a}
C {lab_pin.sym} 0 1950 0 0 {name=l104 sig_type=std_logic lab=gnd}
T {wire estimate} 0 1970 0 0 0.15 0.15 {}
C {capa.sym} 320 1920 0 0 {name=c_side_b value=8f}
C {lab_pin.sym} 320 1890 0 0 {name=l105 sig_type=std_logic lab=side_b}
C {lab_pin.sym} 320 1950 0 0 {name=l106 sig_type=std_logic lab=gnd}
T {wire estimate} 320 1970 0 0 0.15 0.15 {}
C {capa.sym} 640 1920 0 0 {name=c_tail value=6f}
C {lab_pin.sym} 640 1890 0 0 {name=l107 sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 1950 0 0 {name=l108 sig_type=std_logic lab=gnd}
T {wire estimate} 640 1970 0 0 0.15 0.15 {}
C {capa.sym} 960 1920 0 0 {name=c_push_gate value=4f}
C {lab_pin.sym} 960 1890 0 0 {name=l109 sig_type=std_logic lab=push_gate}
C {lab_pin.sym} 960 1950 0 0 {name=l110 sig_type=std_logic lab=gnd}
T {wire estimate} 960 1970 0 0 0.15 0.15 {}
C {capa.sym} 1280 1920 0 0 {name=c_pull_gate value=4f}
C {lab_pin.sym} 1280 1890 0 0 {name=l111 sig_type=std_logic lab=pull_gate}
C {lab_pin.sym} 1280 1950 0 0 {name=l112 sig_type=std_logic lab=gnd}
T {wire estimate} 1280 1970 0 0 0.15 0.15 {}
C {capa.sym} 1600 1920 0 0 {name=c_pull_mirror value=4f}
C {lab_pin.sym} 1600 1890 0 0 {name=l113 sig_type=std_logic lab=pull_mirror}
C {lab_pin.sym} 1600 1950 0 0 {name=l114 sig_type=std_logic lab=gnd}
T {wire estimate} 1600 1970 0 0 0.15 0.15 {}
