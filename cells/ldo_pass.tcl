cell ldo_pass {vin pg vout}

set segment_width 72
set segment_fingers 16

group "pass segments"
for {set index 1} {$index <= 16} {incr index} {
    device m_seg_[format %02d $index] pfet_01v8 {D=vout G=pg S=vin B=vin} \
        "W=$segment_width L=0.15 nf=$segment_fingers" "12 mA at 0.25 V dropout, ss_cold"
}

group "wiring"
device c_wire_pg capa {p=pg m=vin} {value=20f} "wire estimate"
