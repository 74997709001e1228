idd10: VDDA current with the test path off, codes 0, 512 and 1023, from a transient, Wesel10
.include $ROOT/spice/wesel10_analog.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/w10/fixture10.inc

xdut dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out atest vdda vssa vddd vssd wesel10_analog

* each code is held 8 us and read over its last 3 us, where holds of 20 us gave the same current
* at tt to 0.1 nA. The code steps in 1 ps, because a slower ramp of the code voltage passes every code
* between and toggles the low bits hundreds of times
vcode code 0 pwl(0 0 8u 0 8.000001u 512 16u 512 16.000001u 1023)
.include $ROOT/benches/code_lines10.inc
xlines code c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vddd code_lines10
ve_pre1 e_pre1 0 0
ve_pre2 e_pre2 0 0
ve_buf e_buf 0 0
ve_lad e_lad 0 0
.param code_value = 0 path_value = 0
.include $ROOT/benches/w10/guesses10.inc

.control
save i(vdda)
tran 50n 24u
let supply_ua = -i(vdda) * 1e6
meas tran idd_code0_ua avg supply_ua from = 5u to = 8u
meas tran idd_code512_ua avg supply_ua from = 13u to = 16u
meas tran idd_code1023_ua avg supply_ua from = 21u to = 24u
let idd_ua = idd_code0_ua
if idd_code512_ua > idd_ua
  let idd_ua = idd_code512_ua
end
if idd_code1023_ua > idd_ua
  let idd_ua = idd_code1023_ua
end
print idd_ua
.endc
.end
