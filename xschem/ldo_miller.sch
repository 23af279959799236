v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schematic.tcl from cells/ldo_miller.tcl} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 -80 0 0 {name=p_pg lab=pg}
C {iopin.sym} -200 -40 0 0 {name=p_vout lab=vout}
C {iopin.sym} -200 0 0 0 {name=p_gnd lab=gnd}
T {zero resistor} 0 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=r_zero_1 W=1.41 L=18.3}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=rz_tap_1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=gnd}
T {beta gm rz below one at ss_hot} 0 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=r_zero_2 W=1.41 L=18.3}
C {lab_pin.sym} 320 -30 0 0 {name=l4 sig_type=std_logic lab=rz_tap_1}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=rz_tap_2}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=gnd}
T {beta gm rz below one at ss_hot} 320 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=r_zero_3 W=1.41 L=18.3}
C {lab_pin.sym} 640 -30 0 0 {name=l7 sig_type=std_logic lab=rz_tap_2}
C {lab_pin.sym} 640 30 0 0 {name=l8 sig_type=std_logic lab=rz_tap_3}
C {lab_pin.sym} 620 0 0 0 {name=l9 sig_type=std_logic lab=gnd}
T {beta gm rz below one at ss_hot} 640 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=r_zero_4 W=1.41 L=18.3}
C {lab_pin.sym} 960 -30 0 0 {name=l10 sig_type=std_logic lab=rz_tap_3}
C {lab_pin.sym} 960 30 0 0 {name=l11 sig_type=std_logic lab=cc_plate}
C {lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {beta gm rz below one at ss_hot} 960 50 0 0 0.15 0.15 {}
T {miller capacitor} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=c_miller_1 W=26.1 L=26.1 MF=1}
C {lab_pin.sym} 0 210 0 0 {name=l13 sig_type=std_logic lab=cc_plate}
C {lab_pin.sym} 0 270 0 0 {name=l14 sig_type=std_logic lab=vout}
T {unit of cc, bottom plate on vout} 0 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 240 0 0 {name=c_miller_2 W=26.1 L=26.1 MF=1}
C {lab_pin.sym} 320 210 0 0 {name=l15 sig_type=std_logic lab=cc_plate}
C {lab_pin.sym} 320 270 0 0 {name=l16 sig_type=std_logic lab=vout}
T {unit of cc, bottom plate on vout} 320 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 240 0 0 {name=c_miller_3 W=26.1 L=26.1 MF=1}
C {lab_pin.sym} 640 210 0 0 {name=l17 sig_type=std_logic lab=cc_plate}
C {lab_pin.sym} 640 270 0 0 {name=l18 sig_type=std_logic lab=vout}
T {unit of cc, bottom plate on vout} 640 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 240 0 0 {name=c_miller_4 W=26.1 L=26.1 MF=1}
C {lab_pin.sym} 960 210 0 0 {name=l19 sig_type=std_logic lab=cc_plate}
C {lab_pin.sym} 960 270 0 0 {name=l20 sig_type=std_logic lab=vout}
T {unit of cc, bottom plate on vout} 960 290 0 0 0.15 0.15 {}
T {direct capacitor} 0 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=c_direct W=27.2 L=27.2 MF=1}
C {lab_pin.sym} 0 450 0 0 {name=l21 sig_type=std_logic lab=pg}
C {lab_pin.sym} 0 510 0 0 {name=l22 sig_type=std_logic lab=vout}
T {cd carries the first ns of a step} 0 530 0 0 0.15 0.15 {}
T {wiring} 0 650 0 0 0.3 0.3 {}
C {capa.sym} 0 720 0 0 {name=c_wire_plate value=10f}
C {lab_pin.sym} 0 690 0 0 {name=l23 sig_type=std_logic lab=cc_plate}
C {lab_pin.sym} 0 750 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {wire estimate} 0 770 0 0 0.15 0.15 {}
