lin10: static transfer of Wesel10 over all codes
.include $ROOT/spice/wesel10_analog.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/w10/fixture10.inc

xdut dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out atest vdda vssa vddd vssd wesel10_analog

* one code every hold from 0 to 1023, read at the end of each hold. echo prints six significant
* digits, 10 uV (0.009 LSB) above 1 V and 1 uV below
.option trtol=20 chgtol=1e-12 rshunt=1e12
.param hold_time = 0.5u
.csparam hold = {hold_time}

* each leg's line rises at code 128 (rank + 1) and stays high, the low bits are square waves
vc13 c13 0 pwl(0 0 {768*hold_time} 0 {768*hold_time+1n} {vddd})
vc12 c12 0 pwl(0 0 {512*hold_time} 0 {512*hold_time+1n} {vddd})
vc11 c11 0 pwl(0 0 {256*hold_time} 0 {256*hold_time+1n} {vddd})
vc10 c10 0 pwl(0 0 {128*hold_time} 0 {128*hold_time+1n} {vddd})
vc9 c9 0 pwl(0 0 {384*hold_time} 0 {384*hold_time+1n} {vddd})
vc8 c8 0 pwl(0 0 {640*hold_time} 0 {640*hold_time+1n} {vddd})
vc7 c7 0 pwl(0 0 {896*hold_time} 0 {896*hold_time+1n} {vddd})
vc6 c6 0 pulse(0 {vddd} {64*hold_time} 1n 1n {64*hold_time-1n} {128*hold_time})
vc5 c5 0 pulse(0 {vddd} {32*hold_time} 1n 1n {32*hold_time-1n} {64*hold_time})
vc4 c4 0 pulse(0 {vddd} {16*hold_time} 1n 1n {16*hold_time-1n} {32*hold_time})
vc3 c3 0 pulse(0 {vddd} {8*hold_time} 1n 1n {8*hold_time-1n} {16*hold_time})
vc2 c2 0 pulse(0 {vddd} {4*hold_time} 1n 1n {4*hold_time-1n} {8*hold_time})
vc1 c1 0 pulse(0 {vddd} {2*hold_time} 1n 1n {2*hold_time-1n} {4*hold_time})
vc0 c0 0 pulse(0 {vddd} {hold_time} 1n 1n {hold_time-1n} {2*hold_time})
ve_pre1 e_pre1 0 0
ve_pre2 e_pre2 0 0
ve_buf e_buf 0 0
ve_lad e_lad 0 0
.param code_value = 0 path_value = 0
.include $ROOT/benches/w10/guesses10.inc

.control
save v(out) v(xdut.xloop.lad)
let stop = 1024 * hold
tran 100n $&stop
echo "# code vout" > lin.dat
echo "# code vlad" > lad.dat
let code = 0
while code < 1024
  let at_time = (code + 0.98) * hold
  meas tran value find v(out) at = $&at_time
  meas tran ladder find v(xdut.xloop.lad) at = $&at_time
  echo "$&code $&value" >> lin.dat
  echo "$&code $&ladder" >> lad.dat
  let code = code + 1
end
.endc
.end
