cell ldo_divider {vout fb gnd}

set units 16

# a string of equal units from one net to another, named prefix_1 .. prefix_units
proc string_of_units {prefix from to units} {
    set node $from
    for {set index 1} {$index <= $units} {incr index} {
        set next [expr {$index == $units ? $to : "${prefix}_$index"}]
        device r_${prefix}_$index res_high_po "P=$node M=$next B=gnd" {W=1.41 L=46.3} "unit of 10.9 kohm"
        set node $next
    }
}

group "upper string"
string_of_units top vout fb $units

group "lower string"
string_of_units bot fb gnd $units

group "feed-forward"
device c_ff cap_mim_m3_1 {c0=fb c1=vout} {W=22.2 L=22.2 MF=1} "1 pf carries vout steps to fb"

group "wiring"
device c_wire_fb capa {p=fb m=gnd} {value=5f} "wire estimate"
device c_wire_top capa {p=top_8 m=gnd} {value=3f} "wire estimate"
device c_wire_bot capa {p=bot_8 m=gnd} {value=3f} "wire estimate"
