v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schematic.tcl from cells/ldo_bias.tcl} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -200 -80 0 0 {name=p_vin lab=vin}
C {iopin.sym} -200 -40 0 0 {name=p_gnd lab=gnd}
C {iopin.sym} -200 0 0 0 {name=p_ibias lab=ibias}
C {iopin.sym} -200 40 0 0 {name=p_range lab=range}
C {iopin.sym} -200 80 0 0 {name=p_ibn lab=ibn}
C {iopin.sym} -200 120 0 0 {name=p_vout lab=vout}
T {input diode} 0 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=m_in W=2 L=16 nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {32 um2 in strong inversion} 0 50 0 0 0.15 0.15 {}
T {nmos mirror} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=m_sink_ref W=2 L=16 nf=1}
C {lab_pin.sym} 20 210 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 240 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 270 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 240 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {matches the input diode} 0 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 240 0 0 {name=m_sink_cas W=2 L=16 nf=1}
C {lab_pin.sym} 340 210 0 0 {name=l9 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 300 240 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 270 0 0 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 340 240 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {cascode bias leg} 320 290 0 0 0.15 0.15 {}
T {pmos cascode mirror} 0 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=m_ref W=4 L=10 nf=4}
C {lab_pin.sym} 20 510 0 0 {name=l13 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=vin}
T {40 um2 reference} 0 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 480 0 0 {name=m_ref_cas W=4 L=2 nf=4}
C {lab_pin.sym} 340 510 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 480 0 0 {name=l18 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 340 450 0 0 {name=l19 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 340 480 0 0 {name=l20 sig_type=std_logic lab=vin}
T {low-voltage cascode} 320 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 480 0 0 {name=m_casc_bias W=1 L=10 nf=1}
C {lab_pin.sym} 660 510 0 0 {name=l21 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 620 480 0 0 {name=l22 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 660 450 0 0 {name=l23 sig_type=std_logic lab=vin}
C {lab_pin.sym} 660 480 0 0 {name=l24 sig_type=std_logic lab=vin}
T {sets the mirror vsd} 640 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 480 0 0 {name=m_out W=4 L=10 nf=4}
C {lab_pin.sym} 980 510 0 0 {name=l25 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 940 480 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 450 0 0 {name=l27 sig_type=std_logic lab=vin}
C {lab_pin.sym} 980 480 0 0 {name=l28 sig_type=std_logic lab=vin}
T {40 um2 for ibn} 960 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 480 0 0 {name=m_out_cas W=4 L=2 nf=4}
C {lab_pin.sym} 1300 510 0 0 {name=l29 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1260 480 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1300 450 0 0 {name=l31 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 1300 480 0 0 {name=l32 sig_type=std_logic lab=vin}
T {output resistance} 1280 530 0 0 0.15 0.15 {}
T {fast range leg} 0 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=m_fast_sw W=3 L=0.15 nf=1}
C {lab_pin.sym} 20 750 0 0 {name=l33 sig_type=std_logic lab=fast_src}
C {lab_pin.sym} -20 720 0 0 {name=l34 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 20 690 0 0 {name=l35 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 720 0 0 {name=l36 sig_type=std_logic lab=vin}
T {wide so its drop stays near 1 mv} 0 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 720 0 0 {name=m_fast W=3 L=10 nf=3}
C {lab_pin.sym} 340 750 0 0 {name=l37 sig_type=std_logic lab=fast_mid}
C {lab_pin.sym} 300 720 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 340 690 0 0 {name=l39 sig_type=std_logic lab=fast_src}
C {lab_pin.sym} 340 720 0 0 {name=l40 sig_type=std_logic lab=vin}
T {three quarters of ibn more} 320 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 720 0 0 {name=m_fast_cas W=3 L=2 nf=3}
C {lab_pin.sym} 660 750 0 0 {name=l41 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 620 720 0 0 {name=l42 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 660 690 0 0 {name=l43 sig_type=std_logic lab=fast_mid}
C {lab_pin.sym} 660 720 0 0 {name=l44 sig_type=std_logic lab=vin}
T {output resistance} 640 770 0 0 0.15 0.15 {}
T {preload} 0 890 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=m_pre W=60 L=16 nf=30}
C {lab_pin.sym} 20 930 0 0 {name=l45 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} -20 960 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 990 0 0 {name=l47 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 960 0 0 {name=l48 sig_type=std_logic lab=gnd}
T {30 units of the input diode} 0 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 960 0 0 {name=m_pre_sw W=4 L=0.5 nf=1}
C {lab_pin.sym} 340 930 0 0 {name=l49 sig_type=std_logic lab=vout}
C {lab_pin.sym} 300 960 0 0 {name=l50 sig_type=std_logic lab=range}
C {lab_pin.sym} 340 990 0 0 {name=l51 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 340 960 0 0 {name=l52 sig_type=std_logic lab=gnd}
T {switch, a cascode when on} 320 1010 0 0 0.15 0.15 {}
T {range inverter} 0 1130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=m_inv_p W=1 L=0.5 nf=1}
C {lab_pin.sym} 20 1230 0 0 {name=l53 sig_type=std_logic lab=range_b}
C {lab_pin.sym} -20 1200 0 0 {name=l54 sig_type=std_logic lab=range}
C {lab_pin.sym} 20 1170 0 0 {name=l55 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 1200 0 0 {name=l56 sig_type=std_logic lab=vin}
T {range complement} 0 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1200 0 0 {name=m_inv_n W=0.5 L=0.5 nf=1}
C {lab_pin.sym} 340 1170 0 0 {name=l57 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 300 1200 0 0 {name=l58 sig_type=std_logic lab=range}
C {lab_pin.sym} 340 1230 0 0 {name=l59 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 340 1200 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {range complement} 320 1250 0 0 0.15 0.15 {}
T {wiring} 0 1370 0 0 0.3 0.3 {}
C {capa.sym} 0 1440 0 0 {name=c_wire_ibias value=5f}
C {lab_pin.sym} 0 1410 0 0 {name=l61 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 1470 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {wire estimate} 0 1490 0 0 0.15 0.15 {}
C {capa.sym} 320 1440 0 0 {name=c_wire_vbp value=5f}
C {lab_pin.sym} 320 1410 0 0 {name=l63 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 1470 0 0 {name=l64 sig_type=std_logic lab=gnd}
T {wire estimate} 320 1490 0 0 0.15 0.15 {}
C {capa.sym} 640 1440 0 0 {name=c_wire_vbpc value=5f}
C {lab_pin.sym} 640 1410 0 0 {name=l65 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 640 1470 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {wire estimate} 640 1490 0 0 0.15 0.15 {}
C {capa.sym} 960 1440 0 0 {name=c_wire_range value=3f}
C {lab_pin.sym} 960 1410 0 0 {name=l67 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 960 1470 0 0 {name=l68 sig_type=std_logic lab=gnd}
T {wire estimate} 960 1490 0 0 0.15 0.15 {}
