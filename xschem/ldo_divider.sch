v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schematic.tcl from cells/ldo_divider.tcl} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 -80 0 0 {name=p_vout lab=vout}
C {iopin.sym} -200 -40 0 0 {name=p_fb lab=fb}
C {iopin.sym} -200 0 0 0 {name=p_gnd lab=gnd}
T {upper string} 0 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=r_top_1 W=1.41 L=46.3}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vout}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=top_1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 0 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=r_top_2 W=1.41 L=46.3}
C {lab_pin.sym} 320 -30 0 0 {name=l4 sig_type=std_logic lab=top_1}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=top_2}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 320 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=r_top_3 W=1.41 L=46.3}
C {lab_pin.sym} 640 -30 0 0 {name=l7 sig_type=std_logic lab=top_2}
C {lab_pin.sym} 640 30 0 0 {name=l8 sig_type=std_logic lab=top_3}
C {lab_pin.sym} 620 0 0 0 {name=l9 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 640 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=r_top_4 W=1.41 L=46.3}
C {lab_pin.sym} 960 -30 0 0 {name=l10 sig_type=std_logic lab=top_3}
C {lab_pin.sym} 960 30 0 0 {name=l11 sig_type=std_logic lab=top_4}
C {lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 960 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=r_top_5 W=1.41 L=46.3}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=top_4}
C {lab_pin.sym} 1280 30 0 0 {name=l14 sig_type=std_logic lab=top_5}
C {lab_pin.sym} 1260 0 0 0 {name=l15 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 1280 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=r_top_6 W=1.41 L=46.3}
C {lab_pin.sym} 1600 -30 0 0 {name=l16 sig_type=std_logic lab=top_5}
C {lab_pin.sym} 1600 30 0 0 {name=l17 sig_type=std_logic lab=top_6}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 1600 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=r_top_7 W=1.41 L=46.3}
C {lab_pin.sym} 0 210 0 0 {name=l19 sig_type=std_logic lab=top_6}
C {lab_pin.sym} 0 270 0 0 {name=l20 sig_type=std_logic lab=top_7}
C {lab_pin.sym} -20 240 0 0 {name=l21 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 0 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 240 0 0 {name=r_top_8 W=1.41 L=46.3}
C {lab_pin.sym} 320 210 0 0 {name=l22 sig_type=std_logic lab=top_7}
C {lab_pin.sym} 320 270 0 0 {name=l23 sig_type=std_logic lab=top_8}
C {lab_pin.sym} 300 240 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 320 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 240 0 0 {name=r_top_9 W=1.41 L=46.3}
C {lab_pin.sym} 640 210 0 0 {name=l25 sig_type=std_logic lab=top_8}
C {lab_pin.sym} 640 270 0 0 {name=l26 sig_type=std_logic lab=top_9}
C {lab_pin.sym} 620 240 0 0 {name=l27 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 640 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 240 0 0 {name=r_top_10 W=1.41 L=46.3}
C {lab_pin.sym} 960 210 0 0 {name=l28 sig_type=std_logic lab=top_9}
C {lab_pin.sym} 960 270 0 0 {name=l29 sig_type=std_logic lab=top_10}
C {lab_pin.sym} 940 240 0 0 {name=l30 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 960 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 240 0 0 {name=r_top_11 W=1.41 L=46.3}
C {lab_pin.sym} 1280 210 0 0 {name=l31 sig_type=std_logic lab=top_10}
C {lab_pin.sym} 1280 270 0 0 {name=l32 sig_type=std_logic lab=top_11}
C {lab_pin.sym} 1260 240 0 0 {name=l33 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 1280 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 240 0 0 {name=r_top_12 W=1.41 L=46.3}
C {lab_pin.sym} 1600 210 0 0 {name=l34 sig_type=std_logic lab=top_11}
C {lab_pin.sym} 1600 270 0 0 {name=l35 sig_type=std_logic lab=top_12}
C {lab_pin.sym} 1580 240 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 1600 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=r_top_13 W=1.41 L=46.3}
C {lab_pin.sym} 0 450 0 0 {name=l37 sig_type=std_logic lab=top_12}
C {lab_pin.sym} 0 510 0 0 {name=l38 sig_type=std_logic lab=top_13}
C {lab_pin.sym} -20 480 0 0 {name=l39 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 0 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 480 0 0 {name=r_top_14 W=1.41 L=46.3}
C {lab_pin.sym} 320 450 0 0 {name=l40 sig_type=std_logic lab=top_13}
C {lab_pin.sym} 320 510 0 0 {name=l41 sig_type=std_logic lab=top_14}
C {lab_pin.sym} 300 480 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 320 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 480 0 0 {name=r_top_15 W=1.41 L=46.3}
C {lab_pin.sym} 640 450 0 0 {name=l43 sig_type=std_logic lab=top_14}
C {lab_pin.sym} 640 510 0 0 {name=l44 sig_type=std_logic lab=top_15}
C {lab_pin.sym} 620 480 0 0 {name=l45 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 640 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 480 0 0 {name=r_top_16 W=1.41 L=46.3}
C {lab_pin.sym} 960 450 0 0 {name=l46 sig_type=std_logic lab=top_15}
C {lab_pin.sym} 960 510 0 0 {name=l47 sig_type=std_logic lab=fb}
C {lab_pin.sym} 940 480 0 0 {name=l48 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 960 530 0 0 0.15 0.15 {}
T {lower string} 0 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=r_bot_1 W=1.41 L=46.3}
C {lab_pin.sym} 0 690 0 0 {name=l49 sig_type=std_logic lab=fb}
C {lab_pin.sym} 0 750 0 0 {name=l50 sig_type=std_logic lab=bot_1}
C {lab_pin.sym} -20 720 0 0 {name=l51 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 0 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 720 0 0 {name=r_bot_2 W=1.41 L=46.3}
C {lab_pin.sym} 320 690 0 0 {name=l52 sig_type=std_logic lab=bot_1}
C {lab_pin.sym} 320 750 0 0 {name=l53 sig_type=std_logic lab=bot_2}
C {lab_pin.sym} 300 720 0 0 {name=l54 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 320 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 720 0 0 {name=r_bot_3 W=1.41 L=46.3}
C {lab_pin.sym} 640 690 0 0 {name=l55 sig_type=std_logic lab=bot_2}
C {lab_pin.sym} 640 750 0 0 {name=l56 sig_type=std_logic lab=bot_3}
C {lab_pin.sym} 620 720 0 0 {name=l57 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 640 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 720 0 0 {name=r_bot_4 W=1.41 L=46.3}
C {lab_pin.sym} 960 690 0 0 {name=l58 sig_type=std_logic lab=bot_3}
C {lab_pin.sym} 960 750 0 0 {name=l59 sig_type=std_logic lab=bot_4}
C {lab_pin.sym} 940 720 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 960 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 720 0 0 {name=r_bot_5 W=1.41 L=46.3}
C {lab_pin.sym} 1280 690 0 0 {name=l61 sig_type=std_logic lab=bot_4}
C {lab_pin.sym} 1280 750 0 0 {name=l62 sig_type=std_logic lab=bot_5}
C {lab_pin.sym} 1260 720 0 0 {name=l63 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 1280 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 720 0 0 {name=r_bot_6 W=1.41 L=46.3}
C {lab_pin.sym} 1600 690 0 0 {name=l64 sig_type=std_logic lab=bot_5}
C {lab_pin.sym} 1600 750 0 0 {name=l65 sig_type=std_logic lab=bot_6}
C {lab_pin.sym} 1580 720 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 1600 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=r_bot_7 W=1.41 L=46.3}
C {lab_pin.sym} 0 930 0 0 {name=l67 sig_type=std_logic lab=bot_6}
C {lab_pin.sym} 0 990 0 0 {name=l68 sig_type=std_logic lab=bot_7}
C {lab_pin.sym} -20 960 0 0 {name=l69 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 0 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 960 0 0 {name=r_bot_8 W=1.41 L=46.3}
C {lab_pin.sym} 320 930 0 0 {name=l70 sig_type=std_logic lab=bot_7}
C {lab_pin.sym} 320 990 0 0 {name=l71 sig_type=std_logic lab=bot_8}
C {lab_pin.sym} 300 960 0 0 {name=l72 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 320 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 960 0 0 {name=r_bot_9 W=1.41 L=46.3}
C {lab_pin.sym} 640 930 0 0 {name=l73 sig_type=std_logic lab=bot_8}
C {lab_pin.sym} 640 990 0 0 {name=l74 sig_type=std_logic lab=bot_9}
C {lab_pin.sym} 620 960 0 0 {name=l75 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 640 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 960 0 0 {name=r_bot_10 W=1.41 L=46.3}
C {lab_pin.sym} 960 930 0 0 {name=l76 sig_type=std_logic lab=bot_9}
C {lab_pin.sym} 960 990 0 0 {name=l77 sig_type=std_logic lab=bot_10}
C {lab_pin.sym} 940 960 0 0 {name=l78 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 960 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 960 0 0 {name=r_bot_11 W=1.41 L=46.3}
C {lab_pin.sym} 1280 930 0 0 {name=l79 sig_type=std_logic lab=bot_10}
C {lab_pin.sym} 1280 990 0 0 {name=l80 sig_type=std_logic lab=bot_11}
C {lab_pin.sym} 1260 960 0 0 {name=l81 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 1280 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 960 0 0 {name=r_bot_12 W=1.41 L=46.3}
C {lab_pin.sym} 1600 930 0 0 {name=l82 sig_type=std_logic lab=bot_11}
C {lab_pin.sym} 1600 990 0 0 {name=l83 sig_type=std_logic lab=bot_12}
C {lab_pin.sym} 1580 960 0 0 {name=l84 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 1600 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=r_bot_13 W=1.41 L=46.3}
C {lab_pin.sym} 0 1170 0 0 {name=l85 sig_type=std_logic lab=bot_12}
C {lab_pin.sym} 0 1230 0 0 {name=l86 sig_type=std_logic lab=bot_13}
C {lab_pin.sym} -20 1200 0 0 {name=l87 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 0 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 1200 0 0 {name=r_bot_14 W=1.41 L=46.3}
C {lab_pin.sym} 320 1170 0 0 {name=l88 sig_type=std_logic lab=bot_13}
C {lab_pin.sym} 320 1230 0 0 {name=l89 sig_type=std_logic lab=bot_14}
C {lab_pin.sym} 300 1200 0 0 {name=l90 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 320 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 1200 0 0 {name=r_bot_15 W=1.41 L=46.3}
C {lab_pin.sym} 640 1170 0 0 {name=l91 sig_type=std_logic lab=bot_14}
C {lab_pin.sym} 640 1230 0 0 {name=l92 sig_type=std_logic lab=bot_15}
C {lab_pin.sym} 620 1200 0 0 {name=l93 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 640 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 1200 0 0 {name=r_bot_16 W=1.41 L=46.3}
C {lab_pin.sym} 960 1170 0 0 {name=l94 sig_type=std_logic lab=bot_15}
C {lab_pin.sym} 960 1230 0 0 {name=l95 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 940 1200 0 0 {name=l96 sig_type=std_logic lab=gnd}
T {unit of 10.9 kohm} 960 1250 0 0 0.15 0.15 {}
T {feed-forward} 0 1370 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1440 0 0 {name=c_ff W=22.2 L=22.2 MF=1}
C {lab_pin.sym} 0 1410 0 0 {name=l97 sig_type=std_logic lab=fb}
C {lab_pin.sym} 0 1470 0 0 {name=l98 sig_type=std_logic lab=vout}
T {1 pf carries vout steps to fb} 0 1490 0 0 0.15 0.15 {}
T {wiring} 0 1610 0 0 0.3 0.3 {}
C {capa.sym} 0 1680 0 0 {name=c_wire_fb value=5f}
C {lab_pin.sym} 0 1650 0 0 {name=l99 sig_type=std_logic lab=fb}
C {lab_pin.sym} 0 1710 0 0 {name=l100 sig_type=std_logic lab=gnd}
T {wire estimate} 0 1730 0 0 0.15 0.15 {}
C {capa.sym} 320 1680 0 0 {name=c_wire_top value=3f}
C {lab_pin.sym} 320 1650 0 0 {name=l101 sig_type=std_logic lab=top_8}
C {lab_pin.sym} 320 1710 0 0 {name=l102 sig_type=std_logic lab=gnd}
T {wire estimate} 320 1730 0 0 0.15 0.15 {}
C {capa.sym} 640 1680 0 0 {name=c_wire_bot value=3f}
C {lab_pin.sym} 640 1650 0 0 {name=l103 sig_type=std_logic lab=bot_8}
C {lab_pin.sym} 640 1710 0 0 {name=l104 sig_type=std_logic lab=gnd}
T {wire estimate} 640 1730 0 0 0.15 0.15 {}
