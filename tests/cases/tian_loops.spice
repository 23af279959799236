* known loops for the probe: a transconductor on a resistor stands in for each stage
.subckt test_nfet d g s b gm=1m
g_channel d s g s {gm}
.ends

* one inverting stage closed by a link: negative feedback, loop gain gm R = 4
.subckt negative_cell gnd
Xm_stage sense gate gnd gnd test_nfet gm=1m
r_load sense gnd 4k
c_load sense gnd 1n
r_link gate sense sky130_fd_pr__res_generic_m1 W=0.5 L=0.5
.ends

* two inverting stages closed by a link: positive feedback, loop gain 0.5
.subckt positive_cell gnd
Xm_first middle gate gnd gnd test_nfet gm=1m
r_first middle gnd 1k
Xm_second sense middle gnd gnd test_nfet gm=0.5m
r_second sense gnd 1k
c_second sense gnd 1n
r_link gate sense sky130_fd_pr__res_generic_m1 W=0.5 L=0.5
.ends
