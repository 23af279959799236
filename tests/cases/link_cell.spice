* a cell with two links, one written driven-first and one sensing-first
.subckt loop_cell vin gnd out
Xm_diode sense sense gnd gnd sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1
Xm_tail tail gate gnd gnd sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1
r_link_a gate sense sky130_fd_pr__res_generic_m1 W=0.5 L=0.5 m=1
Xm_other out other_gate gnd gnd sky130_fd_pr__nfet_01v8_lvt L=1 W=1
+ nf=1
r_link_b tail other_gate sky130_fd_pr__res_generic_m1 W=0.5 L=0.5 m=1
.ends
