testpath10: both test paths of Wesel10 through its sequencer into the pad and tester, codes 1008, 12 and 512
.include $ROOT/spice/wesel10_analog.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/w10/fixture10.inc
.include $ROOT/benches/w10/code_keys10.inc
.include $ROOT/benches/w10/sequencer10.inc
.model seq_rtl d_cosim simulation = "ivlng" delay = 25n sim_args = ["$ROOT/build/seq/wesel_seq10_testpath.vvp"]

xdut dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out atest vdda vssa vddd vssd wesel10_analog

* tester: load 1008, enter test mode at 2 us (the buffered path closes near 28.1 us), then per code
* read the buffered path, switch to the ladder path, read it and switch back. 28 strobes wrap 1008 to
* 12, then 512 is loaded in normal mode and test mode entered again (its path closes near 71.3 us).
* the sequencer here has a first precharge of 1000 clocks, so each entry ends 100 us sooner than the
* product's, whose full entry func runs.
* every reading comes at least 1.4 us after the last change, and each stayed within 0.001 LSB of its
* value after 8 us waits at tt, slow_cold and fast_hot
vrst rst_n_a 0 pwl(0 0 100n 0 101n {vddd})
vcode code 0 pwl(0 0 0.2u 0 0.201u 1008 43u 1008 43.001u 512)
vtest test_en_a 0 pwl(0 0 2u 0 2.001u {vddd} 43.2u {vddd} 43.201u 0 45.2u 0 45.201u {vddd})
vsel sel_lad_a 0 pwl(0 0 30.1u 0 30.101u {vddd} 31.7u {vddd} 31.701u 0 41.1u 0 41.101u {vddd}
+ 42.7u {vddd} 42.701u 0 73.3u 0 73.301u {vddd})
vstrobe strobe_a 0 pulse(0 {vddd} 32.5u 1n 1n 0.1u 0.25u 28)

.param code_value = 0 path_value = 0
.include $ROOT/benches/w10/guesses10.inc

.control
save v(out) v(atest) v(xdut.xloop.lad) v(pad)
tran 20n 75u
let lsb = 1.2 / 1024
compose codes values 1008 12 512
compose buffer_times values 30u 41u 73.2u
compose ladder_times values 31.6u 42.6u 74.9u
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
