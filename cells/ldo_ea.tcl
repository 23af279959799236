cell ldo_ea {vin gnd fb ref pg ibn}

group "tail bias"
device m_bias nfet_01v8 {D=ibn G=ibn S=gnd B=gnd} {W=4 L=4 nf=4} "ibn diode"
device m_tail nfet_01v8 {D=tail G=ibn S=gnd B=gnd} {W=4 L=4 nf=4} "equal to ibn"

group "input pair"
device m_in_fb nfet_01v8_lvt {D=side_a G=fb S=tail B=gnd} {W=80 L=1 nf=4} "weak inversion, 80 um2 for offset"
device m_in_ref nfet_01v8_lvt {D=side_b G=ref S=tail B=gnd} {W=80 L=1 nf=4} "weak inversion, 80 um2 for offset"

group "boost load"
device m_load_a pfet_01v8_lvt {D=side_a G=side_a S=vin B=vin} {W=18 L=3.5 nf=4} "v_sg below 1.35 v at peak"
device m_load_b pfet_01v8_lvt {D=side_b G=side_b S=vin B=vin} {W=18 L=3.5 nf=4} "v_sg below 1.35 v at peak"
device m_cross_a pfet_01v8_lvt {D=side_a G=load_gate S=vin B=vin} {W=9 L=3.5 nf=2} "k of 0.5"
device m_cross_b pfet_01v8_lvt {D=side_b G=side_a S=vin B=vin} {W=9 L=3.5 nf=2} "k of 0.5"
device r_link_load res_generic_m1 {P=side_b M=load_gate} {W=0.5 L=0.5} "load loop break"

group "output mirrors"
device m_push pfet_01v8_lvt {D=pg G=side_a S=vin B=vin} {W=18 L=3.5 nf=4} "push, 1 to 1"
device m_pull_copy pfet_01v8_lvt {D=pull_mirror G=side_b S=vin B=vin} {W=18 L=3.5 nf=4} "pull copy, 1 to 1"
device m_pull_diode nfet_01v8 {D=pull_mirror G=pull_mirror S=gnd B=gnd} {W=16 L=2 nf=4} "pull diode"
device m_pull nfet_01v8 {D=pg G=pull_mirror S=gnd B=gnd} {W=16 L=2 nf=4} "pull, 1 to 1"

group "push loop"
device m_push_sense_copy pfet_01v8_lvt {D=push_sense G=side_a S=vin B=vin} {W=9 L=3.5 nf=2} "half of the push side"
device m_push_sense nfet_01v8_lvt {D=push_sense G=push_sense S=gnd B=gnd} {W=10 L=1 nf=5} "sensing diode"
device r_link_push res_generic_m1 {P=push_sense M=push_gate} {W=0.5 L=0.5} "push loop break"
device m_push_tail nfet_01v8_lvt {D=tail G=push_gate S=gnd B=gnd} {W=22 L=1 nf=11} "m of 1.1"

group "pull loop"
device m_pull_sense_copy pfet_01v8_lvt {D=pull_sense G=side_b S=vin B=vin} {W=9 L=3.5 nf=2} "half of the pull side"
device m_pull_sense nfet_01v8_lvt {D=pull_sense G=pull_sense S=gnd B=gnd} {W=10 L=1 nf=5} "sensing diode"
device r_link_pull res_generic_m1 {P=pull_sense M=pull_gate} {W=0.5 L=0.5} "pull loop break"
device m_pull_tail nfet_01v8_lvt {D=tail G=pull_gate S=gnd B=gnd} {W=22 L=1 nf=11} "m of 1.1"

group "wire loads"
device c_side_a capa {p=side_a m=gnd} {value=8f} "wire estimate"
device c_side_b capa {p=side_b m=gnd} {value=8f} "wire estimate"
device c_tail capa {p=tail m=gnd} {value=6f} "wire estimate"
device c_push_gate capa {p=push_gate m=gnd} {value=4f} "wire estimate"
device c_pull_gate capa {p=pull_gate m=gnd} {value=4f} "wire estimate"
device c_pull_mirror capa {p=pull_mirror m=gnd} {value=4f} "wire estimate"
