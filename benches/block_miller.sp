* miller network capacitances and zero
.include $ROOT/build/netlist/ldo_miller.spice
.param vdd=1.8 rng=1

vgate pg 0 dc {vdd - 1.0} ac 1
vload out 0 1.40
xmiller pg out 0 ldo_miller

.control
* rz cc is near 0.1 us, so 1 khz sees cc + cd and 100 mhz sees cd beside a bare rz
ac lin 1 1k 1k
let result = imag(i(vload)) / (2 * pi * 1k) * 1e12
set c_total_pf = $&result

ac lin 1 100meg 100meg
let result = imag(i(vload)) / (2 * pi * 100meg) * 1e12
set cd_pf = $&result
let result = 1 / real(i(vload)) / 1000
set rz_kohm = $&result

let cc = $c_total_pf - $cd_pf
let zero = 1e3 / (2 * pi * $rz_kohm * cc)
echo "cc_pf = $&cc"
echo "cd_pf = $cd_pf"
echo "c_total_pf = $c_total_pf"
echo "rz_kohm = $rz_kohm"
echo "zero_mhz = $&zero"
.endc
.end
