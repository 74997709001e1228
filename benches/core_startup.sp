core_startup: the drawn core from a 10 us VDDA ramp, at mid-scale into 5 pF
vsupply supply_level 0 {vdd}
vramp ramp 0 pwl(0 0 1u 0 11u 1)
bvdda vdda 0 v = v(supply_level) * v(ramp)
vvssa vssa 0 0

.include $ROOT/benches/core_fixture.inc
* the lift is open away from code 0
xbuffer lad out out vb1 vb2 vssa vdda vssa wesel_buffer

.control
save v(out) v(vb1) v(vb2) v(vdda)
tran 10n 40u
let half_lsb = 1.2 / 512
meas tran final find v(out) at = 39.9u
meas tran vb2_final find v(vb2) at = 39.9u
* last time OUT stood outside 0.5 LSB of its final level, counted from the end of the ramp
let outside = abs(v(out) - final) gt half_lsb
let last_outside = vecmax(time * outside)
let startup_us = (last_outside - 11u) * 1e6
if startup_us < 0
  let startup_us = 0
end
let from_ramp_start_us = (last_outside - 1u) * 1e6
let out_error_mv = (final - 0.6) * 1e3
print startup_us from_ramp_start_us out_error_mv vb2_final
.endc
.end
