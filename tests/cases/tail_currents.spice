* tail devices with set currents: a transconductor stands in for each nfet, and conducts
* either way as a MOS does, so a device written source first still draws from the tail
.subckt test_nfet d g s b gm=1u
b_channel d s i={gm*v(g, b)*sgn(v(d, s))}
.ends

* fixed tail 1 uA, added tails 0.5 and 1.5 uA, the second written source first
.subckt tail_cell gnd
v_ibn ibn gnd 1
v_push push_gate gnd 1
v_pull pull_gate gnd 1
v_tail tail gnd 0.3
X0 tail ibn gnd gnd test_nfet gm=1u
X1 tail push_gate gnd gnd test_nfet gm=0.5u
X2 gnd pull_gate tail gnd test_nfet gm=1.5u
.ends
