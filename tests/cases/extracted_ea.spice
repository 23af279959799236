* ldo_ea as an extraction writes it: devices renumbered, the push sensing block flattened (x1_),
* the tail net in two pieces, two tail devices with drain and source swapped, and a flattened
* block's own inner tail net (x3_tail) beside the amplifier's
.subckt ldo_ea vin gnd fb ref pg ibn
X0 ibn ibn gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=4
X1 gnd ibn tail gnd sky130_fd_pr__nfet_01v8 w=4 l=4
X2 side_a fb tail__1 gnd sky130_fd_pr__nfet_01v8_lvt w=80 l=1
X3 side_b ref tail gnd sky130_fd_pr__nfet_01v8_lvt w=80 l=1
X4 side_a side_a vin vin sky130_fd_pr__pfet_01v8_lvt w=18 l=3.5
X5 side_b side_b vin vin sky130_fd_pr__pfet_01v8_lvt w=18 l=3.5
X6 side_a load_gate vin vin sky130_fd_pr__pfet_01v8_lvt w=9 l=3.5
X7 side_b side_a vin vin sky130_fd_pr__pfet_01v8_lvt w=9 l=3.5
R0 load_gate side_b sky130_fd_pr__res_generic_m1 w=0.5 l=0.5
X8 x1_push_sense side_a vin vin sky130_fd_pr__pfet_01v8_lvt w=9 l=3.5
X9 x1_push_sense x1_push_sense gnd gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=1
R1 push_gate x1_push_sense sky130_fd_pr__res_generic_m1 w=0.5 l=0.5
X10 tail__1 push_gate gnd gnd sky130_fd_pr__nfet_01v8_lvt w=22 l=1
X11 pull_sense side_b vin vin sky130_fd_pr__pfet_01v8_lvt w=9 l=3.5
X12 pull_sense pull_sense gnd gnd sky130_fd_pr__nfet_01v8_lvt w=10 l=1
R2 pull_sense pull_gate sky130_fd_pr__res_generic_m1 w=0.5 l=0.5
X13 gnd pull_gate tail gnd sky130_fd_pr__nfet_01v8_lvt w=22 l=1
X14 x3_tail ibn gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=4
C0 push_gate gnd 4f
C1 tail__1 gnd 2f
.ends
