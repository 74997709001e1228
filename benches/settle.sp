settle: full-scale steps, steps into and out of code 0 and the mid-scale carry into 5 pF
.include $ROOT/spice/wesel_analog.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/fixture.inc

xdut dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out atest vdda vssa vddd vssd wesel_analog

.include $ROOT/benches/settle_codes.inc
ve_pre1 e_pre1 0 0
ve_pre2 e_pre2 0 0
ve_buf e_buf 0 0
ve_lad e_lad 0 0
.param code_value = 0 path_value = 0
.include $ROOT/benches/guesses.inc

* wesel.settle takes the final level at the end of each hold, only where OUT
* has stopped moving over the last microsecond
.control
save v(out) v(c7) v(c6) v(c1) v(c0)
tran 5n 34u
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(out) v(c7) v(c6) v(c1) v(c0)
.endc
.end
