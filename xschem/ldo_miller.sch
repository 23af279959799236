v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {miller network} -280 -420 0 0 0.4 0.4 {}
C {iopin.sym} -280 -320 0 1 {name=p_pg lab=pg}
C {iopin.sym} -280 260 0 1 {name=p_vout lab=vout}
C {iopin.sym} -280 -110 0 1 {name=p_gnd lab=gnd}
N -280 -320 0 -320 {}
N 0 -320 880 -320 {}
N 0 -320 0 -290 {}
C {sky130_fd_pr/res_high_po.sym} 0 -260 0 0 {name=r_zero_1 W=1.41 L=18.3}
T {beta gm rz below one at ss_hot} 110 -270 0 0 0.2 0.2 {}
N 0 -230 0 -190 {}
C {lab_wire.sym} 0 -210 0 0 {name=l_tap_1 sig_type=std_logic lab=rz_tap_1}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=r_zero_2 W=1.41 L=18.3}
T {beta gm rz below one at ss_hot} 110 -170 0 0 0.2 0.2 {}
N 0 -130 0 -90 {}
C {lab_wire.sym} 0 -110 0 0 {name=l_tap_2 sig_type=std_logic lab=rz_tap_2}
C {sky130_fd_pr/res_high_po.sym} 0 -60 0 0 {name=r_zero_3 W=1.41 L=18.3}
T {beta gm rz below one at ss_hot} 110 -70 0 0 0.2 0.2 {}
N 0 -30 0 10 {}
C {lab_wire.sym} 0 -10 0 0 {name=l_tap_3 sig_type=std_logic lab=rz_tap_3}
C {sky130_fd_pr/res_high_po.sym} 0 40 0 0 {name=r_zero_4 W=1.41 L=18.3}
T {beta gm rz below one at ss_hot} 110 30 0 0 0.2 0.2 {}
N -20 -260 -80 -260 {}
N -20 -160 -80 -160 {}
N -20 -60 -80 -60 {}
N -20 40 -80 40 {}
N -80 -260 -80 40 {}
N -280 -110 -80 -110 {}
N 0 70 0 120 {}
C {lab_wire.sym} 0 100 0 0 {name=l_plate sig_type=std_logic lab=cc_plate}
N 0 120 220 120 {}
N 0 120 0 150 {}
N 220 120 220 150 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 180 0 0 {name=c_miller_1 W=26.1 L=26.1 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 180 0 0 {name=c_miller_2 W=26.1 L=26.1 MF=1}
T {unit of cc, bottom plate on vout} 15 220 0 0 0.2 0.2 {}
T {unit of cc, bottom plate on vout} 235 220 0 0 0.2 0.2 {}
T {two units: the loop gain for 20 dB of supply
rejection at 100 kHz, alpha still above 0.7} 15 300 0 0 0.2 0.2 {}
N 0 210 0 260 {}
N 220 210 220 260 {}
N -280 260 880 260 {}
N 880 -320 880 -30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 0 0 0 {name=c_direct W=27.2 L=27.2 MF=1}
T {cd carries the first ns of a step} 865 -60 0 1 0.2 0.2 {}
N 880 30 880 260 {}
