startup: VDDA ramp in 10 us at code 128, then the same ramp with VDDD held at 0 V
.include $ROOT/spice/wesel_analog.spice
.include $ROOT/benches/fixture.inc

xdut dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out atest vdda vssa vddd vssd wesel_analog

* supply ramps scale the corner levels, held at 0 V before the ramp
vsupply supply_level 0 {vdd}
vramp ramp 0 pwl(0 0 1u 0 11u 1)
bvdda vdda 0 v = v(supply_level) * v(ramp)
vcore core_level 0 {vddd}
vcore_on core_on 0 1
bvddd vddd 0 v = v(core_level) * v(core_on)

.param code_value = 128
vcode code 0 {code_value}
.include $ROOT/benches/code_bits.inc
xbits code c7 c6 c5 c4 c3 c2 c1 c0 vddd code_bits
ve_pre1 e_pre1 0 0
ve_pre2 e_pre2 0 0
ve_buf e_buf 0 0
ve_lad e_lad 0 0

* the code-0 decoder's stack nodes, which Newton does not find from zero
.include $ROOT/benches/decoder_guesses.inc

.control
save v(out) v(xdut.xloop.d7) v(xdut.xloop.d6) v(xdut.xloop.d5) v(xdut.xloop.d4) v(xdut.xloop.d3)
+ v(xdut.xloop.d2) v(xdut.xloop.d1) v(xdut.xloop.d0) v(xdut.xloop.en_pre1_hv) v(xdut.xloop.en_pre2_hv)
+ v(xdut.xloop.en_buf_hv) v(xdut.xloop.en_lad_hv) v(vdda)
tran 10n 40u
let half_lsb = 1.2 / 512
meas tran final find v(out) at = 39.9u
* last time OUT stood outside 0.5 LSB of its final level, counted from the end of the ramp
let outside = abs(v(out) - final) gt half_lsb
let last_outside = vecmax(time * outside)
let settle_us = (last_outside - 11u) * 1e6
if settle_us < 0
  let settle_us = 0
end
print settle_us

* vddd absent while vdda ramps: every bit must rest at VREFL and every test gate open
alter vcore_on dc = 0
tran 10n 20u
foreach bit 7 6 5 4 3 2 1 0
  meas tran level_d$bit find v(xdut.xloop.d$bit) at = 19.9u
end
meas tran supply_end find v(vdda) at = 19.9u
let code_vddd_off = (level_d7 gt supply_end / 2) * 128 + (level_d6 gt supply_end / 2) * 64 + (level_d5 gt supply_end / 2) * 32 + (level_d4 gt supply_end / 2) * 16 + (level_d3 gt supply_end / 2) * 8 + (level_d2 gt supply_end / 2) * 4 + (level_d1 gt supply_end / 2) * 2 + (level_d0 gt supply_end / 2)
meas tran gate_pre1 find v(xdut.xloop.en_pre1_hv) at = 19.9u
meas tran gate_pre2 find v(xdut.xloop.en_pre2_hv) at = 19.9u
meas tran gate_buf find v(xdut.xloop.en_buf_hv) at = 19.9u
meas tran gate_lad find v(xdut.xloop.en_lad_hv) at = 19.9u
let gates_on_vddd_off = (gate_pre1 gt supply_end / 2) + (gate_pre2 gt supply_end / 2) + (gate_buf gt supply_end / 2) + (gate_lad gt supply_end / 2)
meas tran out_vddd_off find v(out) at = 19.9u
print code_vddd_off gates_on_vddd_off out_vddd_off
.endc
.end
