settle10: full-scale steps, steps into and out of code 0 and the mid-scale carry into 5 pF, Wesel10
.include $ROOT/spice/wesel10_analog.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/w10/fixture10.inc

xdut dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out atest vdda vssa vddd vssd wesel10_analog

.include $ROOT/benches/w10/settle_codes10.inc
ve_pre1 e_pre1 0 0
ve_pre2 e_pre2 0 0
ve_buf e_buf 0 0
ve_lad e_lad 0 0
.param code_value = 0 path_value = 0
.include $ROOT/benches/w10/guesses10.inc

* wesel.settle --bits 10 reads the code from every line, and the final level at the end of each hold
* only where OUT has stopped moving over the last microsecond
.control
save v(out) v(c13) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 5n 23.7u
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(out) v(c13) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
