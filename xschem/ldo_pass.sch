v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schematic.tcl from cells/ldo_pass.tcl} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 -80 0 0 {name=p_vin lab=vin}
C {iopin.sym} -200 -40 0 0 {name=p_pg lab=pg}
C {iopin.sym} -200 0 0 0 {name=p_vout lab=vout}
T {pass segments} 0 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=m_seg_01 W=72 L=0.15 nf=16}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vin}
T {12 mA at 0.25 V dropout, ss_cold} 0 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=m_seg_02 W=72 L=0.15 nf=16}
C {lab_pin.sym} 340 30 0 0 {name=l5 sig_type=std_logic lab=vout}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=vin}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vin}
T {12 mA at 0.25 V dropout, ss_cold} 320 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=m_seg_03 W=72 L=0.15 nf=16}
C {lab_pin.sym} 660 30 0 0 {name=l9 sig_type=std_logic lab=vout}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 -30 0 0 {name=l11 sig_type=std_logic lab=vin}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vin}
T {12 mA at 0.25 V dropout, ss_cold} 640 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=m_seg_04 W=72 L=0.15 nf=16}
C {lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=vout}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 -30 0 0 {name=l15 sig_type=std_logic lab=vin}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vin}
T {12 mA at 0.25 V dropout, ss_cold} 960 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=m_seg_05 W=72 L=0.15 nf=16}
C {lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vin}
T {12 mA at 0.25 V dropout, ss_cold} 1280 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=m_seg_06 W=72 L=0.15 nf=16}
C {lab_pin.sym} 1620 30 0 0 {name=l21 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=vin}
T {12 mA at 0.25 V dropout, ss_cold} 1600 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=m_seg_07 W=72 L=0.15 nf=16}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 240 0 0 {name=l26 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 210 0 0 {name=l27 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 240 0 0 {name=l28 sig_type=std_logic lab=vin}
T {12 mA at 0.25 V dropout, ss_cold} 0 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 240 0 0 {name=m_seg_08 W=72 L=0.15 nf=16}
C {lab_pin.sym} 340 270 0 0 {name=l29 sig_type=std_logic lab=vout}
C {lab_pin.sym} 300 240 0 0 {name=l30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 210 0 0 {name=l31 sig_type=std_logic lab=vin}
C {lab_pin.sym} 340 240 0 0 {name=l32 sig_type=std_logic lab=vin}
T {12 mA at 0.25 V dropout, ss_cold} 320 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 240 0 0 {name=m_seg_09 W=72 L=0.15 nf=16}
C {lab_pin.sym} 660 270 0 0 {name=l33 sig_type=std_logic lab=vout}
C {lab_pin.sym} 620 240 0 0 {name=l34 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 210 0 0 {name=l35 sig_type=std_logic lab=vin}
C {lab_pin.sym} 660 240 0 0 {name=l36 sig_type=std_logic lab=vin}
T {12 mA at 0.25 V dropout, ss_cold} 640 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 240 0 0 {name=m_seg_10 W=72 L=0.15 nf=16}
C {lab_pin.sym} 980 270 0 0 {name=l37 sig_type=std_logic lab=vout}
C {lab_pin.sym} 940 240 0 0 {name=l38 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 210 0 0 {name=l39 sig_type=std_logic lab=vin}
C {lab_pin.sym} 980 240 0 0 {name=l40 sig_type=std_logic lab=vin}
T {12 mA at 0.25 V dropout, ss_cold} 960 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 240 0 0 {name=m_seg_11 W=72 L=0.15 nf=16}
C {lab_pin.sym} 1300 270 0 0 {name=l41 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1260 240 0 0 {name=l42 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1300 210 0 0 {name=l43 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1300 240 0 0 {name=l44 sig_type=std_logic lab=vin}
T {12 mA at 0.25 V dropout, ss_cold} 1280 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=m_seg_12 W=72 L=0.15 nf=16}
C {lab_pin.sym} 1620 270 0 0 {name=l45 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1580 240 0 0 {name=l46 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1620 210 0 0 {name=l47 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1620 240 0 0 {name=l48 sig_type=std_logic lab=vin}
T {12 mA at 0.25 V dropout, ss_cold} 1600 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=m_seg_13 W=72 L=0.15 nf=16}
C {lab_pin.sym} 20 510 0 0 {name=l49 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 480 0 0 {name=l50 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 450 0 0 {name=l51 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 480 0 0 {name=l52 sig_type=std_logic lab=vin}
T {12 mA at 0.25 V dropout, ss_cold} 0 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 480 0 0 {name=m_seg_14 W=72 L=0.15 nf=16}
C {lab_pin.sym} 340 510 0 0 {name=l53 sig_type=std_logic lab=vout}
C {lab_pin.sym} 300 480 0 0 {name=l54 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 450 0 0 {name=l55 sig_type=std_logic lab=vin}
C {lab_pin.sym} 340 480 0 0 {name=l56 sig_type=std_logic lab=vin}
T {12 mA at 0.25 V dropout, ss_cold} 320 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 480 0 0 {name=m_seg_15 W=72 L=0.15 nf=16}
C {lab_pin.sym} 660 510 0 0 {name=l57 sig_type=std_logic lab=vout}
C {lab_pin.sym} 620 480 0 0 {name=l58 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 450 0 0 {name=l59 sig_type=std_logic lab=vin}
C {lab_pin.sym} 660 480 0 0 {name=l60 sig_type=std_logic lab=vin}
T {12 mA at 0.25 V dropout, ss_cold} 640 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 480 0 0 {name=m_seg_16 W=72 L=0.15 nf=16}
C {lab_pin.sym} 980 510 0 0 {name=l61 sig_type=std_logic lab=vout}
C {lab_pin.sym} 940 480 0 0 {name=l62 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 450 0 0 {name=l63 sig_type=std_logic lab=vin}
C {lab_pin.sym} 980 480 0 0 {name=l64 sig_type=std_logic lab=vin}
T {12 mA at 0.25 V dropout, ss_cold} 960 530 0 0 0.15 0.15 {}
T {wiring} 0 650 0 0 0.3 0.3 {}
C {capa.sym} 0 720 0 0 {name=c_wire_pg value=20f}
C {lab_pin.sym} 0 690 0 0 {name=l65 sig_type=std_logic lab=pg}
C {lab_pin.sym} 0 750 0 0 {name=l66 sig_type=std_logic lab=vin}
T {wire estimate} 0 770 0 0 0.15 0.15 {}
