testmux_testpath: buffered path of the drawn test mux into the pad and tester, codes 252, 3 and 128
vdda vdda 0 {vdd}
vvssa vssa 0 0

* the kit's pad (from the configuration's model files) and the tester's 10 Mohm and 50 pF. The pad
* cells tie their substrate to sub!
.global sub!
vsub sub! 0 0
xpad vssa vdda pad atest sub! testmux_pad
rtester pad 0 10meg
ctester pad 0 50p

xmux out lad atest en_pre1 en_pre1b en_pre2 en_pre2b en_buf en_bufb en_lad en_ladb vdda vssa
+ wesel_testmux

* sequencer timing on a 20 ns clock. The product's first step lasts 6000 clocks, and 100 are enough
* here because the second step alone brings atest to its final precharge level
.param clock = 20n pre1_clocks = 100 pre2_clocks = 300 hold = 4u
.param pre1_on = 0.5u
.param pre1_off = {pre1_on+pre1_clocks*clock}
.param pre2_on = {pre1_off + clock}
.param pre2_off = {pre2_on+pre2_clocks*clock}
.param buf_on = {pre2_off + clock}
.param read_252 = {buf_on+hold}
.param read_3 = {read_252+hold}
.param read_128 = {read_3+hold}
.csparam read_252 = {read_252}
.csparam read_3 = {read_3}
.csparam read_128 = {read_128}

* buffer output: the code level behind the closed loop's output impedance, which is a few ohms at DC
* and rises as f / f_u towards 1/gm of the driver (about 220 ohm at 160 uA) above the unity-gain
* frequency (10 MHz). rhf in parallel with rhf / (2 pi f_u) gives that, and the regulator's 5 pF
* stays on out
.param level_252 = {1.2 * 252 / 256} level_3 = {1.2 * 3 / 256} level_128 = {1.2 * 128 / 256}
vlevel level 0 pwl(0 {level_252} {read_252} {level_252} {read_252 + 0.2u} {level_3}
+ {read_3} {level_3} {read_3 + 0.2u} {level_128})
rdc level loop 2
rhf loop out 220
lhf loop out 3.5u
cout out 0 5p

* ladder at the same level behind its 9 kohm, as the core's fixture has it
xladder_r level lad vssa rppd w=3e-6 l=104e-6 b=0

* enables and their complements at VDDA in the sequencer's order, with 2 ns edges behind about the
* on-resistance of a level shifter's output stage. The ladder path stays off
.param edge = 2n
ven_pre1 pre1_drive 0 pwl(0 0 {pre1_on} 0 {pre1_on + edge} {vdd} {pre1_off} {vdd} {pre1_off + edge} 0)
ven_pre1b pre1b_drive 0 pwl(0 {vdd} {pre1_on} {vdd} {pre1_on + edge} 0 {pre1_off} 0 {pre1_off + edge} {vdd})
ven_pre2 pre2_drive 0 pwl(0 0 {pre2_on} 0 {pre2_on + edge} {vdd} {pre2_off} {vdd} {pre2_off + edge} 0)
ven_pre2b pre2b_drive 0 pwl(0 {vdd} {pre2_on} {vdd} {pre2_on + edge} 0 {pre2_off} 0 {pre2_off + edge} {vdd})
ven_buf buf_drive 0 pwl(0 0 {buf_on} 0 {buf_on + edge} {vdd})
ven_bufb bufb_drive 0 pwl(0 {vdd} {buf_on} {vdd} {buf_on + edge} 0)
rpre1 pre1_drive en_pre1 500
rpre1b pre1b_drive en_pre1b 500
rpre2 pre2_drive en_pre2 500
rpre2b pre2b_drive en_pre2b 500
rbuf buf_drive en_buf 500
rbufb bufb_drive en_bufb 500
ven_lad en_lad 0 0
ven_ladb en_ladb 0 {vdd}

.control
save v(out) v(atest) v(pad)
tran 10n $&read_128
let lsb = 1.2 / 256

* read each code at the end of its hold, and void the run where atest still moves by more than
* 0.01 LSB over the last microsecond. The tester reads the pad, so err_lsb includes the drop across
* the pad's series resistor
let unset = -1e9
let err_lsb = 0
let atest_err_lsb = 0
let settled = 1
compose codes values 252 3 128
compose reads values $&read_252 $&read_3 $&read_128
let index = 0
while index < 3
  let code = codes[index]
  let at = reads[index]
  let before = at - 1u
  let out_read = unset
  let atest_read = unset
  let atest_before = unset
  let pad_read = unset
  meas tran out_read find v(out) at = $&at
  meas tran atest_read find v(atest) at = $&at
  meas tran atest_before find v(atest) at = $&before
  meas tran pad_read find v(pad) at = $&at
  foreach name out_read atest_read atest_before pad_read
    if $name = unset
      echo "measure $name failed"
      quit 1
    end
  end
  let drift = abs(atest_read - atest_before) / lsb
  let pad_error = abs(pad_read - out_read) / lsb
  let atest_error = abs(atest_read - out_read) / lsb
  echo "code $&code: tester $&pad_error LSB, atest $&atest_error LSB, drift $&drift LSB"
  if drift > 0.01
    echo "code $&code: atest has not settled"
    let settled = 0
  end
  if pad_error > err_lsb
    let err_lsb = pad_error
  end
  if atest_error > atest_err_lsb
    let atest_err_lsb = atest_error
  end
  let index = index + 1
end
if settled > 0.5
  print err_lsb atest_err_lsb
end
.endc
.end
