core_psrr: rejection of VDDA ripple by the drawn core alone, in unity gain at mid-scale
vdda vdda 0 dc {vdd} ac 1
vvssa vssa 0 0

.include $ROOT/benches/core_fixture.inc
* the lift is open away from code 0
xbuffer lad out out vb1 vb2 vssa vdda vssa wesel_buffer
.include $ROOT/benches/core_guesses.inc

.control
save v(out)
ac dec 20 10 100meg
let rejection_db = -db(v(out))
meas ac psrr_100k_db find rejection_db at = 100k
meas ac psrr_1m_db find rejection_db at = 1meg
meas ac psrr_1k_db find rejection_db at = 1k
.endc
.end
