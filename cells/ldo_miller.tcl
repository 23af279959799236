cell ldo_miller {pg vout gnd}

# loop tuning
# At typical, Rz is about rz_units * (0.22 + 0.23 * (rz_length + 0.25)) kOhm, and Cc about
# cc_units * 2 * (cc_side + 0.15)^2 fF. The kit's MIM generator stops at 30 um a side.
set rz_units 4
set rz_length 18.3
set cc_units 4
set cc_side 26.1
set cd_side 27.2

group "zero resistor"
set from pg
for {set index 1} {$index <= $rz_units} {incr index} {
    if {$index == $rz_units} {
        set to cc_plate
    } else {
        set to rz_tap_$index
    }
    device r_zero_$index res_high_po "P=$from M=$to B=gnd" "W=1.41 L=$rz_length" \
        "beta gm rz below one at ss_hot"
    set from $to
}

group "miller capacitor"
for {set index 1} {$index <= $cc_units} {incr index} {
    device c_miller_$index cap_mim_m3_1 {c0=cc_plate c1=vout} "W=$cc_side L=$cc_side MF=1" \
        "unit of cc, bottom plate on vout"
}

group "direct capacitor"
device c_direct cap_mim_m3_1 {c0=pg c1=vout} "W=$cd_side L=$cd_side MF=1" \
    "cd carries the first ns of a step"

group "wiring"
device c_wire_plate capa {p=cc_plate m=gnd} {value=10f} "wire estimate"
