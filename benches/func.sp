* slofast-ldo use case: power-up slow, load up, range to fast, column burst, line dip, back to slow, range both ways at 0.05 mA
.include $ROOT/benches/fixture.spice
.param vdd=1.8 rng=0
.param dip={max(vdd - 0.15, 1.70)}

v_in vin_source 0 pwl(0 0 1u 0 11u {vdd} 115u {vdd} 116u {dip} 126u {dip} 127u {vdd} 200u {vdd})
r_in vin_source vin 0.1
v_range range_source 0 pwl(0 0 1u 0 11u 0 56u 0 56.01u {vdd} 115u {vdd} 116u {dip} 126u {dip} 127u {vdd} 140u {vdd} 140.01u 0 160u 0
+ 160.01u {vdd} 180u {vdd} 180.01u 0 200u 0)
r_range range_source range 1k

* standby, slow load step, readout idle, ten column loads, full load through the dip, standby, range changes
i_load vout 0 pwl(0 50u 40u 50u 41u 2m 55u 2m 56u 0.5m
+ 75u 0.5m 75.1u 10m 76.1u 10m 76.2u 0.5m 77u 0.5m 77.1u 10m 78.1u 10m 78.2u 0.5m
+ 79u 0.5m 79.1u 10m 80.1u 10m 80.2u 0.5m 81u 0.5m 81.1u 10m 82.1u 10m 82.2u 0.5m
+ 83u 0.5m 83.1u 10m 84.1u 10m 84.2u 0.5m 85u 0.5m 85.1u 10m 86.1u 10m 86.2u 0.5m
+ 87u 0.5m 87.1u 10m 88.1u 10m 88.2u 0.5m 89u 0.5m 89.1u 10m 90.1u 10m 90.2u 0.5m
+ 91u 0.5m 91.1u 10m 92.1u 10m 92.2u 0.5m 93u 0.5m 93.1u 10m 94.1u 10m 94.2u 0.5m
+ 105u 0.5m 105.1u 10m 137u 10m 137.1u 0.5m 141u 0.5m 142u 50u 200u 50u)
x_ldo vin vout 0 vref ibias range ldo

.control
tran 5n 200u
meas tran settled_standby avg v(vout) from=38u to=40u
meas tran settled_slow_load avg v(vout) from=53u to=55u
meas tran settled_readout avg v(vout) from=73u to=75u
meas tran settled_after_burst avg v(vout) from=103u to=105u
meas tran settled_full avg v(vout) from=113u to=115u
meas tran settled_dip avg v(vout) from=124u to=126u
meas tran settled_restored avg v(vout) from=135u to=137u
meas tran settled_standby_again avg v(vout) from=158u to=160u
let errors = vector(8)
let errors[0] = abs(settled_standby - 1.4)
let errors[1] = abs(settled_slow_load - 1.4)
let errors[2] = abs(settled_readout - 1.4)
let errors[3] = abs(settled_after_burst - 1.4)
let errors[4] = abs(settled_full - 1.4)
let errors[5] = abs(settled_dip - 1.4)
let errors[6] = abs(settled_restored - 1.4)
let errors[7] = abs(settled_standby_again - 1.4)
let func_err = 1000*vecmax(errors)

* settled ripple over the same windows, the one after the burst included; meas keeps 7 digits,
* so it reads the deviation from 1.4 V rather than vout
let deviation = v(vout) - 1.4
let ripple = 0
foreach start 38u 53u 73u 103u 113u 124u 135u 158u
  let stop = $start + 2u
  meas tran top max deviation from=$start to=$&stop
  meas tran bottom min deviation from=$start to=$&stop
  let ripple = max(ripple, top - bottom)
end
let ripple_mv = 1000*ripple

* ground current at 0.5 mA, idle before the burst and 5 us after it
meas tran supply_idle avg i(v_in) from=73u to=75u
meas tran bias_idle avg i(v_bias_pin) from=73u to=75u
meas tran supply_burst avg i(v_in) from=99u to=100u
meas tran bias_burst avg i(v_bias_pin) from=99u to=100u
let iq_idle_ua = 1e6*(-supply_idle + bias_idle - 0.5m)
let iq_burst_ua = 1e6*(-supply_burst + bias_burst - 0.5m)
let iq_burst_excess_ua = iq_burst_ua - iq_idle_ua
echo "func_err = $&func_err"
echo "iq_idle_ua = $&iq_idle_ua"
echo "iq_burst_ua = $&iq_burst_ua"
echo "iq_burst_excess_ua = $&iq_burst_excess_ua"
echo "ripple_mv = $&ripple_mv"

* both range changes at 0.05 mA, each as the change and the end of its window in s
set wr_singlescale
set wr_vecnames
let pull_tail = i(v.x_ldo.xloop.xamp.v_pull_tail_sense)
let push_tail = i(v.x_ldo.xloop.xamp.v_push_tail_sense)
wrdata range.txt deviation pull_tail push_tail
echo "change fast 160e-6 180e-6"
echo "change slow 180e-6 200e-6"
.endc
.end
