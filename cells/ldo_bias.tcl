cell ldo_bias {vin gnd ibias range ibn vout}

group "input diode"
device m_in nfet_01v8 {D=ibias G=ibias S=gnd B=gnd} {W=2 L=16 nf=1} "32 um2 in strong inversion"

group "nmos mirror"
device m_sink_ref nfet_01v8 {D=vbp G=ibias S=gnd B=gnd} {W=2 L=16 nf=1} "matches the input diode"
device m_sink_cas nfet_01v8 {D=vbpc G=ibias S=gnd B=gnd} {W=2 L=16 nf=1} "cascode bias leg"

group "pmos cascode mirror"
device m_ref pfet_01v8_lvt {D=ref_mid G=vbp S=vin B=vin} {W=4 L=10 nf=4} "40 um2 reference"
device m_ref_cas pfet_01v8_lvt {D=vbp G=vbpc S=ref_mid B=vin} {W=4 L=2 nf=4} "low-voltage cascode"
device m_casc_bias pfet_01v8_lvt {D=vbpc G=vbpc S=vin B=vin} {W=1 L=10 nf=1} "sets the mirror vsd"
device m_out pfet_01v8_lvt {D=out_mid G=vbp S=vin B=vin} {W=4 L=10 nf=4} "40 um2 for ibn"
device m_out_cas pfet_01v8_lvt {D=ibn G=vbpc S=out_mid B=vin} {W=4 L=2 nf=4} "output resistance"

group "fast range leg"
device m_fast_sw pfet_01v8 {D=fast_src G=range_b S=vin B=vin} {W=3 L=0.15 nf=1} "wide so its drop stays near 1 mv"
device m_fast pfet_01v8_lvt {D=fast_mid G=vbp S=fast_src B=vin} {W=3 L=10 nf=3} "three quarters of ibn more"
device m_fast_cas pfet_01v8_lvt {D=ibn G=vbpc S=fast_mid B=vin} {W=3 L=2 nf=3} "output resistance"

group "preload"
device m_pre nfet_01v8 {D=pre_mid G=ibias S=gnd B=gnd} {W=60 L=16 nf=30} "30 units of the input diode"
device m_pre_sw nfet_01v8 {D=vout G=range S=pre_mid B=gnd} {W=4 L=0.5 nf=1} "switch, a cascode when on"

group "range inverter"
device m_inv_p pfet_01v8 {D=range_b G=range S=vin B=vin} {W=1 L=0.5 nf=1} "range complement"
device m_inv_n nfet_01v8 {D=range_b G=range S=gnd B=gnd} {W=0.5 L=0.5 nf=1} "range complement"

group "wiring"
device c_wire_ibias capa {p=ibias m=gnd} {value=5f} "wire estimate"
device c_wire_vbp capa {p=vbp m=gnd} {value=5f} "wire estimate"
device c_wire_vbpc capa {p=vbpc m=gnd} {value=5f} "wire estimate"
device c_wire_range capa {p=range_b m=gnd} {value=3f} "wire estimate"
