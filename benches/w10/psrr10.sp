psrr10: rejection of VDDA ripple at mid-scale, Wesel10
.include $ROOT/spice/wesel10_analog.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/w10/fixture10.inc

xdut dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out atest vdda vssa vddd vssd wesel10_analog

.param code_value = 512 path_value = 0
vcode code 0 {code_value}
.include $ROOT/benches/w10/guesses10.inc
.include $ROOT/benches/code_lines10.inc
xlines code c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vddd code_lines10
ve_pre1 e_pre1 0 0
ve_pre2 e_pre2 0 0
ve_buf e_buf 0 0
ve_lad e_lad 0 0
.control
alter vdda ac = 1
ac dec 20 10 100meg
let rejection_db = -db(v(out))
wrdata psrr.dat rejection_db
meas ac psrr_100k_db find rejection_db at = 100k
meas ac psrr_1m_db find rejection_db at = 1meg
meas ac psrr_1k_db find rejection_db at = 1k
.endc
.end
