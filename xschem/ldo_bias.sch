v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias mirror} -1100 -780 0 0 0.4 0.4 {}
C {iopin.sym} -1100 -640 0 1 {name=p_vin lab=vin}
C {iopin.sym} -1100 160 0 1 {name=p_gnd lab=gnd}
C {iopin.sym} -1100 -20 0 1 {name=p_ibias lab=ibias}
C {iopin.sym} -1100 -300 0 1 {name=p_range lab=range}
C {iopin.sym} 760 -240 0 0 {name=p_ibn lab=ibn}
C {iopin.sym} 760 -120 0 0 {name=p_vout lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} -900 80 0 0 {name=m_in W=2 L=16 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} -460 80 0 0 {name=m_sink_ref W=2 L=16 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} -700 80 0 0 {name=m_sink_cas W=2 L=16 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -460 -560 0 0 {name=m_ref W=4 L=10 nf=4}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -460 -440 0 0 {name=m_ref_cas W=4 L=2 nf=4 body=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -560 0 0 {name=m_casc_bias W=1 L=10 nf=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -560 0 0 {name=m_out W=6 L=10 nf=6}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 260 -440 0 0 {name=m_out_cas W=6 L=2 nf=6 body=vin}
C {sky130_fd_pr/pfet_01v8.sym} 20 -560 0 0 {name=m_fast_sw W=3 L=0.15 nf=1}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 20 -440 0 0 {name=m_fast W=1 L=10 nf=1 body=vin}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 20 -320 0 0 {name=m_fast_cas W=1 L=2 nf=1 body=vin}
C {sky130_fd_pr/nfet_01v8.sym} 540 80 0 0 {name=m_pre W=60 L=16 nf=30}
C {sky130_fd_pr/nfet3_01v8.sym} 540 -40 0 0 {name=m_pre_sw W=4 L=0.5 nf=1 body=gnd}
C {sky130_fd_pr/pfet_01v8.sym} -220 -560 0 0 {name=m_inv_p W=1 L=0.5 nf=1}
C {sky130_fd_pr/nfet_01v8.sym} -220 -440 0 0 {name=m_inv_n W=0.5 L=0.5 nf=1}
N -1100 -640 280 -640 {}
N -1100 160 560 160 {}
T {32 um2 in strong
inversion} -870 110 0 0 0.15 0.15 {}
N -880 80 -880 110 {}
N -880 110 -880 160 {}
N -1100 -20 -1000 -20 {}
N -1000 -20 -940 -20 {}
N -940 -20 -880 -20 {}
N -880 -20 -880 50 {}
N -920 80 -940 80 {}
N -940 80 -940 -20 {}
T {sets the mirror's
v_sd} -670 -530 0 0 0.15 0.15 {}
N -680 -560 -680 -590 {}
N -680 -590 -680 -640 {}
N -720 -560 -740 -560 {}
N -740 -560 -740 -500 {}
N -740 -500 -680 -500 {}
N -680 -530 -680 -500 {}
N -680 -500 -680 -440 {}
N -680 -440 -680 -80 {}
N -680 -80 -680 50 {}
C {lab_wire.sym} -680 -200 0 0 {name=l_vbpc sig_type=std_logic lab=vbpc}
T {cascode bias leg,
as the input diode} -670 110 0 0 0.15 0.15 {}
N -680 80 -680 110 {}
N -680 110 -680 160 {}
C {lab_pin.sym} -720 80 0 0 {name=l_ibias_1 sig_type=std_logic lab=ibias}
N -680 -440 -480 -440 {}
T {40 um2 reference} -430 -530 0 0 0.15 0.15 {}
N -440 -560 -440 -590 {}
N -440 -590 -440 -640 {}
C {lab_pin.sym} -480 -560 0 0 {name=l_vbp_1 sig_type=std_logic lab=vbp}
T {low-voltage cascode} -430 -410 0 0 0.15 0.15 {}
N -440 -530 -440 -470 {}
C {lab_wire.sym} -440 -500 0 0 {name=l_ref_mid sig_type=std_logic lab=ref_mid}
N -440 -410 -440 -80 {}
N -440 -80 -440 50 {}
C {lab_wire.sym} -440 -200 0 0 {name=l_vbp sig_type=std_logic lab=vbp}
T {matches the input
diode} -430 110 0 0 0.15 0.15 {}
N -440 80 -440 110 {}
N -440 110 -440 160 {}
C {lab_pin.sym} -480 80 0 0 {name=l_ibias_2 sig_type=std_logic lab=ibias}
T {range complement} -190 -530 0 0 0.15 0.15 {}
N -200 -560 -200 -590 {}
N -200 -590 -200 -640 {}
T {range complement} -190 -410 0 0 0.15 0.15 {}
N -200 -440 -200 -410 {}
N -200 -410 -200 160 {}
N -240 -560 -260 -560 {}
N -260 -560 -260 -500 {}
N -260 -500 -260 -440 {}
N -260 -440 -240 -440 {}
C {lab_pin.sym} -260 -500 0 0 {name=l_range_1 sig_type=std_logic lab=range}
N -200 -530 -200 -500 {}
N -200 -500 -200 -470 {}
N -200 -500 -120 -500 {}
N -120 -500 -20 -500 {}
C {lab_wire.sym} -60 -500 0 0 {name=l_range_b sig_type=std_logic lab=range_b}
T {wide, so that its drop
stays near 1 mV} 50 -530 0 0 0.15 0.15 {}
N 40 -560 40 -590 {}
N 40 -590 40 -640 {}
N -20 -500 -20 -560 {}
N -20 -560 0 -560 {}
T {a sixth of ibn
more in the fast range} 50 -410 0 0 0.15 0.15 {}
N 40 -530 40 -470 {}
C {lab_wire.sym} 40 -500 0 0 {name=l_fast_src sig_type=std_logic lab=fast_src}
C {lab_pin.sym} 0 -440 0 0 {name=l_vbp_2 sig_type=std_logic lab=vbp}
T {output resistance} 50 -290 0 0 0.15 0.15 {}
N 40 -410 40 -350 {}
C {lab_wire.sym} 40 -380 0 0 {name=l_fast_mid sig_type=std_logic lab=fast_mid}
C {lab_pin.sym} 0 -320 0 0 {name=l_vbpc_1 sig_type=std_logic lab=vbpc}
T {60 um2, ibn at one and
a half times the reference} 290 -530 0 0 0.15 0.15 {}
N 280 -560 280 -590 {}
N 280 -590 280 -640 {}
C {lab_pin.sym} 240 -560 0 0 {name=l_vbp_3 sig_type=std_logic lab=vbp}
T {output resistance} 290 -410 0 0 0.15 0.15 {}
N 280 -530 280 -470 {}
C {lab_wire.sym} 280 -500 0 0 {name=l_out_mid sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 240 -440 0 0 {name=l_vbpc_2 sig_type=std_logic lab=vbpc}
N 40 -290 40 -240 {}
N 40 -240 280 -240 {}
N 280 -410 280 -240 {}
N 280 -240 760 -240 {}
C {lab_wire.sym} 520 -240 0 0 {name=l_ibn sig_type=std_logic lab=ibn}
T {switch, and a cascode
when on; its gate ramps} 570 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -40 0 0 {name=l_pre_gate_1 sig_type=std_logic lab=pre_gate}
N 560 -70 560 -120 {}
N 560 -120 760 -120 {}
T {30 units of the input
diode, preload of the
fast range} 570 110 0 0 0.15 0.15 {}
N 560 -10 560 50 {}
C {lab_wire.sym} 560 20 0 0 {name=l_pre_mid sig_type=std_logic lab=pre_mid}
N 560 80 560 110 {}
N 560 110 560 160 {}
C {lab_pin.sym} 520 80 0 0 {name=l_ibias_3 sig_type=std_logic lab=ibias}
T {preload soft start} 960 -780 0 0 0.3 0.3 {}
C {lab_pin.sym} 1000 -640 0 0 {name=l_vin_soft sig_type=std_logic lab=vin}
N 1000 -640 1240 -640 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -560 0 0 {name=m_soft_src W=1 L=10 nf=1}
T {a quarter of ibias charges
the switch gate, so the preload
comes on over some 100 ns} 1130 -530 0 0 0.15 0.15 {}
N 1120 -590 1120 -640 {}
N 1120 -560 1120 -590 {}
C {lab_pin.sym} 1080 -560 0 0 {name=l_vbp_soft sig_type=std_logic lab=vbp}
N 1120 -530 1120 -470 {}
C {lab_wire.sym} 1120 -500 0 0 {name=l_soft_src sig_type=std_logic lab=soft_src}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -440 0 0 {name=m_soft_on W=0.5 L=0.5 nf=1 body=vin}
T {on in the fast range} 1130 -410 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -440 0 0 {name=l_range_b_soft_1 sig_type=std_logic lab=range_b}
N 1120 -410 1120 -110 {}
C {lab_wire.sym} 1120 -300 0 0 {name=l_pre_gate_2 sig_type=std_logic lab=pre_gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -200 0 0 {name=c_soft W=15 L=15 MF=1}
T {0.45 pF ramp capacitor} 1270 -150 0 0 0.15 0.15 {}
N 1120 -260 1240 -260 {}
N 1240 -260 1240 -230 {}
N 1240 -170 1240 160 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 -80 0 0 {name=m_soft_off W=0.5 L=0.5 nf=1 body=gnd}
T {on in the slow range} 1130 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 -80 0 0 {name=l_range_b_soft_2 sig_type=std_logic lab=range_b}
N 1120 -50 1120 10 {}
C {lab_wire.sym} 1120 -20 0 0 {name=l_soft_sink sig_type=std_logic lab=soft_sink}
C {sky130_fd_pr/nfet_01v8.sym} 1100 40 0 0 {name=m_soft_sink W=1 L=16 nf=1}
T {half of ibias discharges it,
so the preload also goes
off gradually} 1130 70 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 40 0 0 {name=l_ibias_soft sig_type=std_logic lab=ibias}
N 1120 40 1120 70 {}
N 1120 70 1120 160 {}
N 1000 160 1240 160 {}
C {lab_pin.sym} 1000 160 0 0 {name=l_gnd_soft sig_type=std_logic lab=gnd}
