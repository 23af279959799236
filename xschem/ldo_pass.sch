v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass device} -300 -300 0 0 0.4 0.4 {}
T {written by xschem/ldo_pass.tcl, edit the script and rerun it} -300 -250 0 0 0.2 0.2 {}
C {iopin.sym} -300 -120 0 1 {name=p_vin lab=vin}
C {iopin.sym} -300 0 0 1 {name=p_pg lab=pg}
C {iopin.sym} 3320 120 0 0 {name=p_vout lab=vout}
C {iopin.sym} -300 240 0 1 {name=p_gnd lab=gnd}
T {gnd takes the p-tap ring around the segments} -280 260 0 0 0.2 0.2 {}
N -300 -120 3220 -120 {}
N 220 120 3320 120 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=m_seg_01 W=72 L=0.15 nf=16}
N 220 -120 220 -30 {}
N 220 -30 220 0 {}
N 220 30 220 120 {}
C {lab_pin.sym} 180 0 0 0 {name=l_pg_1 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=m_seg_02 W=72 L=0.15 nf=16}
N 420 -120 420 -30 {}
N 420 -30 420 0 {}
N 420 30 420 120 {}
C {lab_pin.sym} 380 0 0 0 {name=l_pg_2 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=m_seg_03 W=72 L=0.15 nf=16}
N 620 -120 620 -30 {}
N 620 -30 620 0 {}
N 620 30 620 120 {}
C {lab_pin.sym} 580 0 0 0 {name=l_pg_3 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=m_seg_04 W=72 L=0.15 nf=16}
N 820 -120 820 -30 {}
N 820 -30 820 0 {}
N 820 30 820 120 {}
C {lab_pin.sym} 780 0 0 0 {name=l_pg_4 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=m_seg_05 W=72 L=0.15 nf=16}
N 1020 -120 1020 -30 {}
N 1020 -30 1020 0 {}
N 1020 30 1020 120 {}
C {lab_pin.sym} 980 0 0 0 {name=l_pg_5 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=m_seg_06 W=72 L=0.15 nf=16}
N 1220 -120 1220 -30 {}
N 1220 -30 1220 0 {}
N 1220 30 1220 120 {}
C {lab_pin.sym} 1180 0 0 0 {name=l_pg_6 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=m_seg_07 W=72 L=0.15 nf=16}
N 1420 -120 1420 -30 {}
N 1420 -30 1420 0 {}
N 1420 30 1420 120 {}
C {lab_pin.sym} 1380 0 0 0 {name=l_pg_7 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=m_seg_08 W=72 L=0.15 nf=16}
N 1620 -120 1620 -30 {}
N 1620 -30 1620 0 {}
N 1620 30 1620 120 {}
C {lab_pin.sym} 1580 0 0 0 {name=l_pg_8 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=m_seg_09 W=72 L=0.15 nf=16}
N 1820 -120 1820 -30 {}
N 1820 -30 1820 0 {}
N 1820 30 1820 120 {}
C {lab_pin.sym} 1780 0 0 0 {name=l_pg_9 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=m_seg_10 W=72 L=0.15 nf=16}
N 2020 -120 2020 -30 {}
N 2020 -30 2020 0 {}
N 2020 30 2020 120 {}
C {lab_pin.sym} 1980 0 0 0 {name=l_pg_10 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=m_seg_11 W=72 L=0.15 nf=16}
N 2220 -120 2220 -30 {}
N 2220 -30 2220 0 {}
N 2220 30 2220 120 {}
C {lab_pin.sym} 2180 0 0 0 {name=l_pg_11 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=m_seg_12 W=72 L=0.15 nf=16}
N 2420 -120 2420 -30 {}
N 2420 -30 2420 0 {}
N 2420 30 2420 120 {}
C {lab_pin.sym} 2380 0 0 0 {name=l_pg_12 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=m_seg_13 W=72 L=0.15 nf=16}
N 2620 -120 2620 -30 {}
N 2620 -30 2620 0 {}
N 2620 30 2620 120 {}
C {lab_pin.sym} 2580 0 0 0 {name=l_pg_13 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=m_seg_14 W=72 L=0.15 nf=16}
N 2820 -120 2820 -30 {}
N 2820 -30 2820 0 {}
N 2820 30 2820 120 {}
C {lab_pin.sym} 2780 0 0 0 {name=l_pg_14 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=m_seg_15 W=72 L=0.15 nf=16}
N 3020 -120 3020 -30 {}
N 3020 -30 3020 0 {}
N 3020 30 3020 120 {}
C {lab_pin.sym} 2980 0 0 0 {name=l_pg_15 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=m_seg_16 W=72 L=0.15 nf=16}
N 3220 -120 3220 -30 {}
N 3220 -30 3220 0 {}
N 3220 30 3220 120 {}
C {lab_pin.sym} 3180 0 0 0 {name=l_pg_16 sig_type=std_logic lab=pg}
T {each segment carries 0.75 mA of the 12 mA at 0.25 V dropout at ss_cold} 200 60 0 0 0.2 0.2 {}
