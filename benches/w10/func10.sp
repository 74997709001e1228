func10: Wesel10 with its sequencer, normal-mode codes then strobed test-mode steps across mid-scale
.include $ROOT/spice/wesel10_analog.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/w10/fixture10.inc
.include $ROOT/benches/w10/code_keys10.inc
.include $ROOT/benches/w10/sequencer10.inc
.model seq_rtl d_cosim simulation = "ivlng" delay = 25n sim_args = ["$ROOT/build/seq/wesel_seq10.vvp"]

xdut dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out atest vdda vssa vddd vssd wesel10_analog

* tester: reset, ten normal-mode codes held 1.2 us each, load 508, enter test mode at 13.4 us, then
* eight strobes 1 us apart once the buffered path has closed (near 139.5 us). From 127 on each code
* turns on one more leg in the decoder's order, and 128, 384, 640 and 896 carry the 7-bit section.
* the holds are this short because every reading stayed within 0.01 mV of its value after 5 us holds
* at tt, slow_cold and fast_hot
vrst rst_n_a 0 pwl(0 0 100n 0 101n {vddd})
vcode code 0 pwl(0 0 0.2u 0 0.201u 12 1.4u 12 1.401u 1008 2.6u 1008 2.601u 127 3.8u 127 3.801u 128
+ 5u 128 5.001u 383 6.2u 383 6.201u 384 7.4u 384 7.401u 639 8.6u 639 8.601u 640 9.8u 640 9.801u 895
+ 11u 895 11.001u 896 12.2u 896 12.201u 508)
vtest test_en_a 0 pwl(0 0 13.4u 0 13.401u {vddd})
vstrobe strobe_a 0 pulse(0 {vddd} 141u 1n 1n 0.4u 1u 8)
vsel sel_lad_a 0 0
.param code_value = 0 path_value = 0
.include $ROOT/benches/w10/guesses10.inc

.control
save v(out)
tran 20n 149u
compose codes values 12 1008 127 128 383 384 639 640 895 896 508 509 510 511 512 513 514 515 516
compose times values 1.3u 2.5u 3.7u 4.9u 6.1u 7.3u 8.5u 9.7u 10.9u 12.1u 13.3u 141.9u 142.9u 143.9u 144.9u 145.9u 146.9u 147.9u 148.9u
echo "# code vout" > func.dat
let index = 0
while index < length(codes)
  let at_time = times[index]
  let code = codes[index]
  meas tran value find v(out) at = $&at_time
  echo "$&code $&value" >> func.dat
  let index = index + 1
end
.endc
.end
