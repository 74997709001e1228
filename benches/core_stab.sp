core_stab: unity-gain loop of the drawn core by Tian's probe, at input levels of codes 3, 128 and 252
vdda vdda 0 {vdd}
vvssa vssa 0 0

.include $ROOT/benches/core_fixture.inc
* the lift is open away from code 0
xbuffer lad fb out vb1 vb2 vssa vdda vssa wesel_buffer

* probe between the output and the buffer's inverting input
* with the drawn core extracted, the operating points at codes 128 and 252 need a path at DC from the
* node between Rz and Cc, which rshunt gives, as in the macro's stab
.option rshunt=1e12
vprobe out fb dc 0 ac 1
iprobe 0 out dc 0 ac 0
.include $ROOT/benches/core_guesses.inc
.nodeset v(fb)={level_value}

.control
set pm_worst = 360
set ugf_low = 1e6
foreach code 3 128 252
  let level = 1.2 * $code / 256
  alterparam level_value = $&level
  reset
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 1k 1g
  set voltage_run = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 1k 1g
  let loop = -1 / (1 - 1 / (2 * ({$voltage_run}.i(vprobe) * v(out) - {$voltage_run}.v(out) * i(vprobe)) + {$voltage_run}.v(out) + i(vprobe)))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac ugf_hz when loop_db = 0 fall = 1
  meas ac phase_deg find loop_deg when loop_db = 0 fall = 1
  meas ac gain_1k_db find loop_db at = 1k
  let margin = 180 + phase_deg
  let ugf_mhz = ugf_hz / 1e6
  echo "code $code: unity gain $&ugf_mhz MHz, margin $&margin deg, loop gain $&gain_1k_db dB at 1 kHz"
  if ugf_mhz < $ugf_low
    set ugf_low = "$&ugf_mhz"
  end
  if margin < $pm_worst
    set pm_worst = "$&margin"
  end
end
echo "pm_deg = $pm_worst"
echo "ugf_low_mhz = $ugf_low"
.endc
.end
