startup10: VDDA ramp in 10 us at code 512, then the same ramp with VDDD held at 0 V, Wesel10
.include $ROOT/spice/wesel10_analog.spice
.include $ROOT/benches/w10/fixture10.inc

xdut dac13 dac12 dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out atest vdda vssa vddd vssd wesel10_analog

* supply ramps scale the corner levels, held at 0 V before the ramp
vsupply supply_level 0 {vdd}
vramp ramp 0 pwl(0 0 1u 0 11u 1)
bvdda vdda 0 v = v(supply_level) * v(ramp)
vcore core_level 0 {vddd}
vcore_on core_on 0 1
bvddd vddd 0 v = v(core_level) * v(core_on)

.param code_value = 512
vcode code 0 {code_value}
.include $ROOT/benches/code_lines10.inc
xlines code c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vddd code_lines10
ve_pre1 e_pre1 0 0
ve_pre2 e_pre2 0 0
ve_buf e_buf 0 0
ve_lad e_lad 0 0

* the code-0 decoder's stack nodes, which Newton does not find from zero
.param guess_t3 = {code_value > 127.5 ? 1 : 0}
.include $ROOT/benches/w10/decoder_guesses10.inc

.control
save v(out) v(vdda) v(xdut.xloop.t6) v(xdut.xloop.t5) v(xdut.xloop.t4) v(xdut.xloop.t3) v(xdut.xloop.t2)
+ v(xdut.xloop.t1) v(xdut.xloop.t0) v(xdut.xloop.d6) v(xdut.xloop.d5) v(xdut.xloop.d4) v(xdut.xloop.d3)
+ v(xdut.xloop.d2) v(xdut.xloop.d1) v(xdut.xloop.d0) v(xdut.xloop.en_pre1_hv) v(xdut.xloop.en_pre2_hv)
+ v(xdut.xloop.en_buf_hv) v(xdut.xloop.en_lad_hv)

* 10 us are judged after the ramp ends at 11 us, and the last microsecond shows whether OUT has stopped
tran 10n 24u
let half_lsb = 1.2 / 2048
let last = length(time) - 1
let final = v(out)[last]
let late = time ge 23u
let late_swing = vecmax(v(out) * late - 10 * (1 - late)) - vecmin(v(out) * late + 10 * (1 - late))
let late_swing_mv = late_swing * 1e3
print late_swing_mv

* the final level is trusted only if OUT moves less than a tenth of the band over the last
* microsecond, otherwise settle_us is left unprinted and the row fails. settle_us is the last time
* OUT stood outside 0.5 LSB of that level, counted from the end of the ramp
if late_swing < 0.1 * half_lsb
  let outside = abs(v(out) - final) gt half_lsb
  let last_outside = vecmax(time * outside)
  let settle_us = (last_outside - 11u) * 1e6
  if settle_us < 0
    let settle_us = 0
  end
  print settle_us
else
  echo OUT still moves over the last microsecond and settle_us is not given
end

* vddd absent while vdda ramps: every line and bit must rest at VREFL and every test gate open
* nothing switches fast with VDDD off, so this run takes a coarser step
alter vcore_on dc = 0
tran 50n 13u
let last = length(time) - 1
let supply_end = v(vdda)[last]
let legs_on = 0
foreach line 6 5 4 3 2 1 0
  let legs_on = legs_on + (v(xdut.xloop.t$line)[last] gt supply_end / 2)
end
let code_vddd_off = 128 * legs_on
let weight = 64
foreach bit 6 5 4 3 2 1 0
  let code_vddd_off = code_vddd_off + weight * (v(xdut.xloop.d$bit)[last] gt supply_end / 2)
  let weight = weight / 2
end
let gates_on_vddd_off = 0
foreach gate en_pre1_hv en_pre2_hv en_buf_hv en_lad_hv
  let gates_on_vddd_off = gates_on_vddd_off + (v(xdut.xloop.$gate)[last] gt supply_end / 2)
end
let out_vddd_off = v(out)[last]
print code_vddd_off gates_on_vddd_off out_vddd_off
.endc
.end
