stab: unity-gain loop of the buffer by Tian's probe at codes 3, 128 and 252
.include $ROOT/spice/wesel_analog.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/fixture.inc

* the loop level sits one instance down, as in the other benches, so that they share their guesses
.subckt wesel_analog_open dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out fb atest vdda vssa vddd vssd
xloop dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out fb atest vdda vssa vddd vssd wesel_analog_loop
.ends
xdut dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out fb atest vdda vssa vddd vssd wesel_analog_open

* probe between the output and the buffer's inverting input
vprobe out fb dc 0 ac 1
iprobe 0 out dc 0 ac 0

* code and path are parameters, and each run re-reads the deck, so that the operating-point guesses
* follow the code
.param code_value = 128 path_value = 0
vcode code 0 {code_value}
.include $ROOT/benches/guesses.inc
.nodeset v(fb)={1.2*code_value/256}
.include $ROOT/benches/code_bits.inc
xbits code c7 c6 c5 c4 c3 c2 c1 c0 vddd code_bits
ve_pre1 e_pre1 0 0
ve_pre2 e_pre2 0 0
vpath path 0 {path_value}
bbuf e_buf 0 v = v(vddd) * v(path)
ve_lad e_lad 0 0

.control
set pm_worst = 360
set pm_test_worst = 360
set ugf_low = 1e6
set ugf_mid = 1e6
foreach path 0 1
  foreach code 3 128 252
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
    meas ac ugf_hz when loop_db = 0 fall = 1
    meas ac phase_deg find loop_deg when loop_db = 0 fall = 1
    meas ac gain_1k_db find loop_db at = 1k
    let margin = 180 + phase_deg
    if $path = 0
      if $code = 128
        wrdata loop_128.dat loop_db loop_deg
      end
    end
    let ugf_mhz = ugf_hz / 1e6
    echo "path $path code $code: unity gain $&ugf_mhz MHz, margin $&margin deg, loop gain $&gain_1k_db dB at 1 kHz"
    if $path = 0
      if ugf_mhz < $ugf_low
        set ugf_low = "$&ugf_mhz"
      end
      if $code > 3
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
echo "pm_deg = $pm_worst"
echo "pm_test_deg = $pm_test_worst"
echo "ugf_low_mhz = $ugf_low"
echo "ugf_mid_mhz = $ugf_mid"
.endc
.end
