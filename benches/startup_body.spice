* start-up circuit and runs at light and full resistive load, shared by both start-up decks
.param full_ohms={1.4/(2m + 8m*rng)} resistive=0

v_in vin_source 0 pwl(0 0 1u 0 11u {vdd})
r_in vin_source vin 0.1
v_range range_source 0 pwl(0 0 1u 0 11u {rng*vdd})
r_range range_source range 1k
i_load vout 0 {50u*(1 - resistive)}
r_load vout 0 {resistive ? full_ohms : 1g}
x_ldo vin vout 0 vref ibias range ldo

.control
set t_start = 0
set vout_peak = 0
set ripple_mv = 0
foreach resistive 0 1
  alterparam resistive = $resistive
  reset
  tran 10n 100u
  * the ramp starts at 1 us; the last time outside 1.400 V +-35 mV ends the start-up
  let outside = abs(v(vout) - 1.4) gt 0.035
  let settle = 1e6*(vecmax(outside * time) - 1u)
  let peak = vecmax(v(vout))
  let deviation = v(vout) - 1.4
  meas tran top max deviation from=98u to=100u
  meas tran bottom min deviation from=98u to=100u
  let ripple = 1000*(top - bottom)
  echo "resistive $resistive: start-up $&settle us, peak $&peak V, ripple $&ripple mV"
  if settle > $t_start
    set t_start = "$&settle"
  end
  if peak > $vout_peak
    set vout_peak = "$&peak"
  end
  if ripple > $ripple_mv
    set ripple_mv = "$&ripple"
  end
end
echo "t_start = $t_start"
echo "vout_peak = $vout_peak"
echo "ripple_mv = $ripple_mv"
.endc
