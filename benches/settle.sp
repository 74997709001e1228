settle: full-scale step from code 0 to 255 and back into 5 pF
.include $ROOT/spice/wesel_analog.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/fixture.inc

xdut dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out atest vdda vssa vddd vssd wesel_analog

* every bit steps together with a 1 ns edge, so the std-cell drivers see real edges
vbits bits 0 pwl(0 0 2u 0 2.001u {vddd} 7u {vddd} 7.001u 0)
v7 c7 bits 0
v6 c6 bits 0
v5 c5 bits 0
v4 c4 bits 0
v3 c3 bits 0
v2 c2 bits 0
v1 c1 bits 0
v0 c0 bits 0
ve_pre1 e_pre1 0 0
ve_pre2 e_pre2 0 0
ve_buf e_buf 0 0
ve_lad e_lad 0 0
.param code_value = 0 path_value = 0
.include $ROOT/benches/guesses.inc

.control
save v(out) v(xdut.xloop.d7)
tran 5n 12u
wrdata settle.dat v(out)
let half_lsb = 1.2 / 512

* each edge is timed from the code change, split into a delay before OUT moves by one LSB
* (shifters, ladder and recovery of the saturated loop), the slew up to 90% of the step, and
* the linear and final approach to 0.5 LSB
meas tran high find v(out) at = 6.95u
meas tran low find v(out) at = 11.95u
let rise_error = abs(v(out) - high)
let fall_error = abs(v(out) - low)
let step = high - low
let rise_move = low + 1.2 / 256
let rise_90 = low + 0.9 * step
let fall_move = high - 1.2 / 256
let fall_90 = high - 0.9 * step
meas tran rise_moved when v(out) = rise_move rise = 1 from = 2u
meas tran rise_slewed when v(out) = rise_90 rise = 1 from = 2u
meas tran rise_settled when rise_error = half_lsb cross = last from = 2u to = 6.95u
meas tran fall_moved when v(out) = fall_move fall = 1 from = 7u
meas tran fall_slewed when v(out) = fall_90 fall = 1 from = 7u
meas tran fall_settled when fall_error = half_lsb cross = last from = 7u to = 11.95u
let rise_delay_ns = (rise_moved - 2u) * 1e9
let rise_slew_ns = (rise_slewed - rise_moved) * 1e9
let rise_linear_ns = (rise_settled - rise_slewed) * 1e9
let fall_delay_ns = (fall_moved - 7u) * 1e9
let fall_slew_ns = (fall_slewed - fall_moved) * 1e9
let fall_linear_ns = (fall_settled - fall_slewed) * 1e9
let rise_ns = (rise_settled - 2u) * 1e9
let fall_ns = (fall_settled - 7u) * 1e9
print rise_delay_ns rise_slew_ns rise_linear_ns rise_ns
print fall_delay_ns fall_slew_ns fall_linear_ns fall_ns
let settle_ns = rise_ns
if fall_ns > settle_ns
  let settle_ns = fall_ns
end
print settle_ns

* overshoot past the final level of each edge
meas tran rise_peak max v(out) from = 2u to = 6.95u
meas tran fall_dip min v(out) from = 7u to = 11.95u
let rise_over_mv = (rise_peak - high) * 1000
let fall_over_mv = (low - fall_dip) * 1000
let overshoot_mv = rise_over_mv
if fall_over_mv > overshoot_mv
  let overshoot_mv = fall_over_mv
end
print rise_over_mv fall_over_mv overshoot_mv
.endc
.end
