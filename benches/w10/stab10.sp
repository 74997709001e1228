stab10: unity-gain loop of the buffer by Tian's probe at codes 12, 512 and 1008, Wesel10
.include $ROOT/spice/wesel10_analog.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/w10/fixture10.inc

* the loop level sits one instance down, as in the other benches, so that they share their guesses
.subckt wesel10_analog_open dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out fb atest vdda vssa vddd vssd
xloop dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out fb atest vdda vssa vddd vssd wesel10_analog_loop
.ends
xdut dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out fb atest vdda vssa vddd vssd wesel10_analog_open

* with the drawn core extracted, the operating points at codes 12, 512 and 1008 need a path at DC
* from the precharge tap of the test mux and from the node between Rz and Cc, which rshunt gives
.option rshunt=1e12

* probe between the output and the buffer's inverting input
vprobe out fb dc 0 ac 1
iprobe 0 out dc 0 ac 0

* code and path are parameters, and each run re-reads the deck, so that the operating-point guesses
* follow the code
.param code_value = 512 path_value = 0
vcode code 0 {code_value}
.include $ROOT/benches/w10/guesses10.inc
.nodeset v(fb)={1.2*code_value/1024}
.include $ROOT/benches/code_lines10.inc
xlines code c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vddd code_lines10
ve_pre1 e_pre1 0 0
ve_pre2 e_pre2 0 0
vpath path 0 {path_value}
bbuf e_buf 0 v = v(vddd) * v(path)
ve_lad e_lad 0 0

.control
set pm_worst = 360
set pm_test_worst = 360
set gain_margin_worst = 1e6
set ugf_low = 1e6
set ugf_mid = 1e6
set failed = 0
foreach path 0 1
  foreach code 12 512 1008
    alterparam code_value = $code
    alterparam path_value = $path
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

    * a measure that finds no crossing leaves these values, which void the run below
    let ugf_hz = -1
    let phase_deg = 0
    let cross_hz = -1
    let cross_db = 0
    meas ac ugf_hz when loop_db = 0 fall = 1
    meas ac phase_deg find loop_deg when loop_db = 0 fall = 1
    meas ac cross_hz when loop_deg = -180 fall = 1
    meas ac cross_db find loop_db when loop_deg = -180 fall = 1
    meas ac gain_1k_db find loop_db at = 1k
    if ugf_hz < 0
      echo "path $path code $code: the loop gain never falls through 0 dB"
      set failed = 1
    end
    if cross_hz < 0
      echo "path $path code $code: the loop phase never reaches -180 deg"
      set failed = 1
    end
    let margin = 180 + phase_deg
    let gain_margin = -cross_db
    let ugf_mhz = ugf_hz / 1e6
    let cross_mhz = cross_hz / 1e6
    echo "path $path code $code: unity gain $&ugf_mhz MHz, margin $&margin deg, gain margin $&gain_margin dB at $&cross_mhz MHz, loop gain $&gain_1k_db dB at 1 kHz"
    if gain_margin < $gain_margin_worst
      set gain_margin_worst = "$&gain_margin"
    end
    if $path = 0
      if ugf_mhz < $ugf_low
        set ugf_low = "$&ugf_mhz"
      end
      if $code > 12
        if ugf_mhz < $ugf_mid
          set ugf_mid = "$&ugf_mhz"
        end
      end
      if margin < $pm_worst
        set pm_worst = "$&margin"
      end
    else
      if margin < $pm_test_worst
        set pm_test_worst = "$&margin"
      end
    end
  end
end
if $failed = 1
  echo "Error: a crossing measure failed, so stab prints no figure"
else
  echo "pm_deg = $pm_worst"
  echo "pm_test_deg = $pm_test_worst"
  echo "gain_margin_db = $gain_margin_worst"
  echo "ugf_low_mhz = $ugf_low"
  echo "ugf_mid_mhz = $ugf_mid"
end
.endc
.end
