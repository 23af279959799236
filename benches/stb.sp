* slofast-ldo main loop gain by a tian probe at the fb break
.include $ROOT/benches/fixture.spice
.param vdd=1.8 rng=1
.param load_step=0 probe_v=1 probe_i=0
.csparam load_count={4 + 2*rng}

v_in vin_source 0 {vdd}
r_in vin_source vin 0.1
v_range range_source 0 {rng*vdd}
r_range range_source range 1k
i_load vout 0 {load_step == 0 ? 50u : load_step == 1 ? 200u : load_step == 2 ? 500u : load_step == 3 ? 2m : load_step == 4 ? 5m : 10m}
x_ldo vin vout 0 vref ibias range fb_divider fb_amp ldo_loop

* probe: series source towards the amplifier, current injected at its input
v_probe fb_amp fb_divider dc 0 ac {probe_v}
i_probe 0 fb_amp dc 0 ac {probe_i}

.control
set pm_min = 1000
set unity_gain_hz = 0
set crossing_loads = 0
set gain_margin = 1000
set open_loads = 0
set phase_min_above_unity = 1000
foreach step 0 1 2 3 4 5
  if $step >= load_count
    break
  end
  alterparam load_step = $step
  alterparam probe_v = 1
  alterparam probe_i = 0
  reset
  ac dec 40 1 1g
  let v1 = v(fb_amp)
  let i1 = i(v_probe)
  set first = $curplot
  alterparam probe_v = 0
  alterparam probe_i = 1
  reset
  ac dec 40 1 1g
  let v2 = v(fb_amp)
  let i2 = i(v_probe)
  let loop = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
  let loop_mag = mag(loop)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac f_first when loop_mag=1 cross=1
  meas ac f_last when loop_mag=1 cross=last
  meas ac phase_first find loop_phase at=f_first
  meas ac phase_last find loop_phase at=f_last
  let pm = 180 + min(phase_first, phase_last)
  if pm < $pm_min
    set pm_min = "$&pm"
  end
  if f_last > $unity_gain_hz
    set unity_gain_hz = "$&f_last"
  end

  * gain margin at each -180 deg crossing above unity gain, interpolated between points
  let hz = real(frequency)
  let count = length(hz)
  let index = 1
  let crossings = 0
  let margin = 1000
  while index < count
    if hz[index - 1] ge f_last
      let before = loop_phase[index - 1] + 180
      let after = loop_phase[index] + 180
      if before * after le 0 & before ne after
        let share = before / (before - after)
        let crossing_db = loop_db[index - 1] + share * (loop_db[index] - loop_db[index - 1])
        if -crossing_db < margin
          let margin = -crossing_db
          let crossing_hz = hz[index - 1] + share * (hz[index] - hz[index - 1])
        end
        let crossings = crossings + 1
      end
    end
    let index = index + 1
  end

  * otherwise the lowest phase above unity gain
  if crossings > 0
    echo "load step $step: pm $&pm deg, unity gain $&f_last Hz, gain margin $&margin dB at $&crossing_hz Hz"
    let loads = $crossing_loads + 1
    set crossing_loads = "$&loads"
    if margin < $gain_margin
      set gain_margin = "$&margin"
    end
  else
    let phase_low = vecmin(loop_phase + 1e6*(hz lt f_last))
    echo "load step $step: pm $&pm deg, unity gain $&f_last Hz, no -180 deg crossing above it, lowest phase $&phase_low deg"
    let loads = $open_loads + 1
    set open_loads = "$&loads"
    if phase_low < $phase_min_above_unity
      set phase_min_above_unity = "$&phase_low"
    end
  end
end
echo "pm_min = $pm_min"
echo "unity_gain_hz = $unity_gain_hz"
if $crossing_loads > 0
  echo "gain_margin = $gain_margin"
end
if $open_loads > 0
  echo "phase_min_above_unity = $phase_min_above_unity"
end
.endc
.end
