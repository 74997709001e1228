testpath: both test paths through the sequencer into the pad and tester, codes 252, 3 and 128
.include $ROOT/spice/wesel_analog.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code_bits.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation = "ivlng" delay = 25n sim_args = ["$ROOT/build/seq/wesel_seq_testpath.vvp"]

xdut dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out atest vdda vssa vddd vssd wesel_analog

* tester: load 252, enter test mode at 2 us (the buffered path closes near 28 us, and the sequencer
* takes a path change from about 29 us on), then per code read the buffered path, switch to the
* ladder path, read it and switch back. seven strobes wrap 252 to 3. 128 is then loaded in normal
* mode and test mode entered again, because 125 strobes from 3 took four fifths of the run's time.
* the sequencer here has a first precharge of 1000 clocks, so each entry ends 100 us sooner than the
* product's, whose full entry the entry bench judges
vrst rst_n_a 0 pwl(0 0 100n 0 101n {vddd})
vcode code 0 pwl(0 0 0.2u 0 0.201u 252 65.5u 252 65.501u 128)
vtest test_en_a 0 pwl(0 0 2u 0 2.001u {vddd} 66u {vddd} 66.001u 0 68u 0 68.001u {vddd})
vsel sel_lad_a 0 pwl(0 0 35u 0 35.001u {vddd} 42u {vddd} 42.001u 0 58u 0 58.001u {vddd}
+ 65u {vddd} 65.001u 0 101u 0 101.001u {vddd})
vwrap wrap 0 pulse(0 {vddd} 45u 1n 1n 0.4u 1u 7)
bstrobe strobe_a 0 v = v(wrap)

.param code_value = 0 path_value = 0
.include $ROOT/benches/guesses.inc

.control
save v(out) v(atest) v(xdut.xloop.lad) v(pad)
tran 20n 108u
let lsb = 1.2 / 256
compose codes values 252 3 128
compose buffer_times values 34u 57u 100u
compose ladder_times values 41u 64u 107u
let err_lsb = 0
let lad_err_lsb = 0
let route_kohm = 1e6
let index = 0
while index < 3
  let code = codes[index]
  let at_buffer = buffer_times[index]
  let at_ladder = ladder_times[index]
  meas tran out_buffer find v(out) at = $&at_buffer
  meas tran atest_buffer find v(atest) at = $&at_buffer
  meas tran lad_buffer find v(xdut.xloop.lad) at = $&at_buffer
  meas tran atest_ladder find v(atest) at = $&at_ladder
  meas tran lad_ladder find v(xdut.xloop.lad) at = $&at_ladder
  meas tran pad_ladder find v(pad) at = $&at_ladder
  let buffer_error = abs(atest_buffer - out_buffer) / lsb
  let ladder_error = abs(atest_ladder - lad_ladder) / lsb
  echo "code $&code: buffered path $&buffer_error LSB, ladder path $&ladder_error LSB"
  if buffer_error > err_lsb
    let err_lsb = buffer_error
  end
  if ladder_error > lad_err_lsb
    let lad_err_lsb = ladder_error
  end

  * the tester's current must load lad only while the ladder path is selected
  if code > 100
    let route = (lad_buffer - lad_ladder) / (pad_ladder / 10meg) / 1000
    echo "code $&code: lad moves by the tester current times $&route kohm"
    if route < route_kohm
      let route_kohm = route
    end
  end
  let index = index + 1
end
print err_lsb lad_err_lsb route_kohm
.endc
.end
