func: whole macro with its sequencer, normal-mode codes then strobed test-mode steps across mid-scale
.include $ROOT/spice/wesel_analog.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code_bits.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation = "ivlng" delay = 25n sim_args = ["$ROOT/build/seq/wesel_seq.vvp"]

xdut dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out atest vdda vssa vddd vssd wesel_analog

* tester: reset, eight normal-mode codes held 3 us each, load 124, enter test mode at 27.2 us,
* then eight strobes 3 us apart once the buffered path has closed (near 153 us)
vrst rst_n_a 0 pwl(0 0 100n 0 101n {vddd})
vcode code 0 pwl(0 0 0.2u 0 0.201u 3 3.2u 3 3.201u 252 6.2u 252 6.201u 17 9.2u 17 9.201u 64
+ 12.2u 64 12.201u 100 15.2u 100 15.201u 160 18.2u 160 18.201u 200 21.2u 200 21.201u 240
+ 24.2u 240 24.201u 124)
vtest test_en_a 0 pwl(0 0 27.2u 0 27.201u {vddd})
vstrobe strobe_a 0 pulse(0 {vddd} 156u 1n 1n 1u 3u 8)
vsel sel_lad_a 0 0
.param code_value = 0 path_value = 0
.include $ROOT/benches/guesses.inc

.control
save v(out) v(atest)
tran 20n 181u
compose codes values 3 252 17 64 100 160 200 240 124 125 126 127 128 129 130 131 132
compose times values 3.1u 6.1u 9.1u 12.1u 15.1u 18.1u 21.1u 24.1u 27.1u 158.9u 161.9u 164.9u 167.9u 170.9u 173.9u 176.9u 179.9u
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
