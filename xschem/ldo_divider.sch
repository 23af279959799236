v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback divider} -400 -300 0 0 0.4 0.4 {}
T {written by xschem/ldo_divider.tcl, edit the script and rerun it} -400 -250 0 0 0.2 0.2 {}
C {iopin.sym} -400 -120 0 1 {name=p_vout lab=vout}
C {iopin.sym} 1200 0 0 0 {name=p_fb lab=fb}
C {iopin.sym} -400 2040 0 1 {name=p_gnd lab=gnd}
N -400 2040 1100 2040 {}
T {upper string, units of 10.9 kohm} 40 40 0 0 0.2 0.2 {}
N -400 -120 0 -120 {}
N 0 -120 0 90 {}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=r_top_1 W=1.41 L=46.3}
N -20 120 -80 120 {}
N 0 150 0 210 {}
C {lab_wire.sym} 0 180 0 0 {name=l_top_1 sig_type=std_logic lab=top_1}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=r_top_2 W=1.41 L=46.3}
N -20 240 -80 240 {}
N 0 270 0 330 {}
C {lab_wire.sym} 0 300 0 0 {name=l_top_2 sig_type=std_logic lab=top_2}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=r_top_3 W=1.41 L=46.3}
N -20 360 -80 360 {}
N 0 390 0 450 {}
C {lab_wire.sym} 0 420 0 0 {name=l_top_3 sig_type=std_logic lab=top_3}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=r_top_4 W=1.41 L=46.3}
N -20 480 -80 480 {}
N 0 510 0 570 {}
C {lab_wire.sym} 0 540 0 0 {name=l_top_4 sig_type=std_logic lab=top_4}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=r_top_5 W=1.41 L=46.3}
N -20 600 -80 600 {}
N 0 630 0 690 {}
C {lab_wire.sym} 0 660 0 0 {name=l_top_5 sig_type=std_logic lab=top_5}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=r_top_6 W=1.41 L=46.3}
N -20 720 -80 720 {}
N 0 750 0 810 {}
C {lab_wire.sym} 0 780 0 0 {name=l_top_6 sig_type=std_logic lab=top_6}
C {sky130_fd_pr/res_high_po.sym} 0 840 0 0 {name=r_top_7 W=1.41 L=46.3}
N -20 840 -80 840 {}
N 0 870 0 930 {}
C {lab_wire.sym} 0 900 0 0 {name=l_top_7 sig_type=std_logic lab=top_7}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=r_top_8 W=1.41 L=46.3}
N -20 960 -80 960 {}
N 0 990 0 1050 {}
C {lab_wire.sym} 0 1020 0 0 {name=l_top_8 sig_type=std_logic lab=top_8}
C {sky130_fd_pr/res_high_po.sym} 0 1080 0 0 {name=r_top_9 W=1.41 L=46.3}
N -20 1080 -80 1080 {}
N 0 1110 0 1170 {}
C {lab_wire.sym} 0 1140 0 0 {name=l_top_9 sig_type=std_logic lab=top_9}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=r_top_10 W=1.41 L=46.3}
N -20 1200 -80 1200 {}
N 0 1230 0 1290 {}
C {lab_wire.sym} 0 1260 0 0 {name=l_top_10 sig_type=std_logic lab=top_10}
C {sky130_fd_pr/res_high_po.sym} 0 1320 0 0 {name=r_top_11 W=1.41 L=46.3}
N -20 1320 -80 1320 {}
N 0 1350 0 1410 {}
C {lab_wire.sym} 0 1380 0 0 {name=l_top_11 sig_type=std_logic lab=top_11}
C {sky130_fd_pr/res_high_po.sym} 0 1440 0 0 {name=r_top_12 W=1.41 L=46.3}
N -20 1440 -80 1440 {}
N 0 1470 0 1530 {}
C {lab_wire.sym} 0 1500 0 0 {name=l_top_12 sig_type=std_logic lab=top_12}
C {sky130_fd_pr/res_high_po.sym} 0 1560 0 0 {name=r_top_13 W=1.41 L=46.3}
N -20 1560 -80 1560 {}
N 0 1590 0 1650 {}
C {lab_wire.sym} 0 1620 0 0 {name=l_top_13 sig_type=std_logic lab=top_13}
C {sky130_fd_pr/res_high_po.sym} 0 1680 0 0 {name=r_top_14 W=1.41 L=46.3}
N -20 1680 -80 1680 {}
N 0 1710 0 1770 {}
C {lab_wire.sym} 0 1740 0 0 {name=l_top_14 sig_type=std_logic lab=top_14}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=r_top_15 W=1.41 L=46.3}
N -20 1800 -80 1800 {}
N 0 1830 0 1890 {}
C {lab_wire.sym} 0 1860 0 0 {name=l_top_15 sig_type=std_logic lab=top_15}
C {sky130_fd_pr/res_high_po.sym} 0 1920 0 0 {name=r_top_16 W=1.41 L=46.3}
N -20 1920 -80 1920 {}
N -80 120 -80 2040 {}
T {lower string, matched to the upper} 560 40 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 120 0 1 {name=r_bot_1 W=1.41 L=46.3}
N 620 120 680 120 {}
N 600 150 600 210 {}
C {lab_wire.sym} 600 180 0 1 {name=l_bot_1 sig_type=std_logic lab=bot_1}
C {sky130_fd_pr/res_high_po.sym} 600 240 0 1 {name=r_bot_2 W=1.41 L=46.3}
N 620 240 680 240 {}
N 600 270 600 330 {}
C {lab_wire.sym} 600 300 0 1 {name=l_bot_2 sig_type=std_logic lab=bot_2}
C {sky130_fd_pr/res_high_po.sym} 600 360 0 1 {name=r_bot_3 W=1.41 L=46.3}
N 620 360 680 360 {}
N 600 390 600 450 {}
C {lab_wire.sym} 600 420 0 1 {name=l_bot_3 sig_type=std_logic lab=bot_3}
C {sky130_fd_pr/res_high_po.sym} 600 480 0 1 {name=r_bot_4 W=1.41 L=46.3}
N 620 480 680 480 {}
N 600 510 600 570 {}
C {lab_wire.sym} 600 540 0 1 {name=l_bot_4 sig_type=std_logic lab=bot_4}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 1 {name=r_bot_5 W=1.41 L=46.3}
N 620 600 680 600 {}
N 600 630 600 690 {}
C {lab_wire.sym} 600 660 0 1 {name=l_bot_5 sig_type=std_logic lab=bot_5}
C {sky130_fd_pr/res_high_po.sym} 600 720 0 1 {name=r_bot_6 W=1.41 L=46.3}
N 620 720 680 720 {}
N 600 750 600 810 {}
C {lab_wire.sym} 600 780 0 1 {name=l_bot_6 sig_type=std_logic lab=bot_6}
C {sky130_fd_pr/res_high_po.sym} 600 840 0 1 {name=r_bot_7 W=1.41 L=46.3}
N 620 840 680 840 {}
N 600 870 600 930 {}
C {lab_wire.sym} 600 900 0 1 {name=l_bot_7 sig_type=std_logic lab=bot_7}
C {sky130_fd_pr/res_high_po.sym} 600 960 0 1 {name=r_bot_8 W=1.41 L=46.3}
N 620 960 680 960 {}
N 600 990 600 1050 {}
C {lab_wire.sym} 600 1020 0 1 {name=l_bot_8 sig_type=std_logic lab=bot_8}
C {sky130_fd_pr/res_high_po.sym} 600 1080 0 1 {name=r_bot_9 W=1.41 L=46.3}
N 620 1080 680 1080 {}
N 600 1110 600 1170 {}
C {lab_wire.sym} 600 1140 0 1 {name=l_bot_9 sig_type=std_logic lab=bot_9}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 1 {name=r_bot_10 W=1.41 L=46.3}
N 620 1200 680 1200 {}
N 600 1230 600 1290 {}
C {lab_wire.sym} 600 1260 0 1 {name=l_bot_10 sig_type=std_logic lab=bot_10}
C {sky130_fd_pr/res_high_po.sym} 600 1320 0 1 {name=r_bot_11 W=1.41 L=46.3}
N 620 1320 680 1320 {}
N 600 1350 600 1410 {}
C {lab_wire.sym} 600 1380 0 1 {name=l_bot_11 sig_type=std_logic lab=bot_11}
C {sky130_fd_pr/res_high_po.sym} 600 1440 0 1 {name=r_bot_12 W=1.41 L=46.3}
N 620 1440 680 1440 {}
N 600 1470 600 1530 {}
C {lab_wire.sym} 600 1500 0 1 {name=l_bot_12 sig_type=std_logic lab=bot_12}
C {sky130_fd_pr/res_high_po.sym} 600 1560 0 1 {name=r_bot_13 W=1.41 L=46.3}
N 620 1560 680 1560 {}
N 600 1590 600 1650 {}
C {lab_wire.sym} 600 1620 0 1 {name=l_bot_13 sig_type=std_logic lab=bot_13}
C {sky130_fd_pr/res_high_po.sym} 600 1680 0 1 {name=r_bot_14 W=1.41 L=46.3}
N 620 1680 680 1680 {}
N 600 1710 600 1770 {}
C {lab_wire.sym} 600 1740 0 1 {name=l_bot_14 sig_type=std_logic lab=bot_14}
C {sky130_fd_pr/res_high_po.sym} 600 1800 0 1 {name=r_bot_15 W=1.41 L=46.3}
N 620 1800 680 1800 {}
N 600 1830 600 1890 {}
C {lab_wire.sym} 600 1860 0 1 {name=l_bot_15 sig_type=std_logic lab=bot_15}
C {sky130_fd_pr/res_high_po.sym} 600 1920 0 1 {name=r_bot_16 W=1.41 L=46.3}
N 620 1920 680 1920 {}
N 680 120 680 2040 {}
N 600 1950 600 2040 {}
N 0 1950 0 1990 {}
N 0 1990 300 1990 {}
N 300 1990 300 0 {}
N 300 0 600 0 {}
N 600 0 600 90 {}
N 600 0 900 0 {}
N 900 0 1200 0 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -60 2 0 {name=c_ff W=22.2 L=22.2 MF=1}
T {1 pF carries vout steps to fb} 330 -110 0 0 0.15 0.15 {}
N 0 -120 300 -120 {}
N 300 -120 300 -90 {}
N 300 -30 300 0 {}
