bend10: the buffer's error V(OUT) - V(lad) over the levels of codes 12 to 160 without mismatch, Wesel10
.include $ROOT/spice/wesel10_analog.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/w10/fixture10.inc

xdut dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out atest vdda vssa vddd vssd wesel10_analog

.param code_value = 12 path_value = 0
vcode code 0 {code_value}
.include $ROOT/benches/w10/guesses10.inc
.include $ROOT/benches/code_lines10.inc
xlines code c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vddd code_lines10
ve_pre1 e_pre1 0 0
ve_pre2 e_pre2 0 0
ve_buf e_buf 0 0
ve_lad e_lad 0 0

* the test mux's precharge tap and the node between Rz and Cc have no path at DC with the drawn core
* extracted, which rshunt gives, as in stab
.option rshunt=1e12

* the error is static and the buffer draws no current at its input, so lad is held by a source and
* swept over the levels of codes 12 to 160 with the code at 12. No latch flips in the sweep, which
* through the code would need gmin stepping at a sixth of its steps
vforce xdut.xloop.lad 0 dc {12*1.2/1024}
.control
save v(out) v(xdut.xloop.lad)
dc vforce 0.0140625 0.1875 0.001171875
let error_mv = (v(out) - v(xdut.xloop.lad)) * 1000
meas dc error_low_mv min error_mv
meas dc error_high_mv max error_mv
let follow_move_mv = error_high_mv - error_low_mv
print follow_move_mv
.endc
.end
