* ldo_test, extracted by Magic
.subckt ldo_test vin pg vout gnd
X0 vout pg vin vin sky130_fd_pr__pfet_01v8 ad=0.65 pd=9.58 as=1.3 ps=9.58 w=4.5 l=0.15
X1 vin pg vout vin sky130_fd_pr__pfet_01v8 ad=0.65 pd=9.58 as=0.65 ps=9.58 w=4.5 l=0.15
X2 vout pg vin vin sky130_fd_pr__pfet_01v8 ad=0.65 pd=9.58 as=0.65 ps=9.58 w=4.5 l=0.15
X3 gnd pg gnd gnd sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.5
X4 vout vin gnd sky130_fd_pr__res_high_po_1p41 l=18.3
X5 pg vout sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 pg vin 1.2e-15
.ends ldo_test
