Level shifter came up high without VDDD
=======================================

Skewing the latch by a wider M4 alone left out high after a 10 us VDDA ramp with VDDD at 0 V, at tt
and slow_cold. M4's larger gate sits on node x and coupled it up with VDDA.

Fix: two 31 fF cap_cmim, C1 from x to VSSA and C2 from xb to VDDA, so x stays low and xb follows
VDDA during the ramp. They cost 4 ns to 6 ns of delay, well inside the 20 ns budget. startup shows
code 0 and every test gate off at tt and slow_cold with VDDD held at 0 V.

Scratch runs of the power-up bench (benches/ls_powerup.sp) on scratch copies of the drawn cell with
the capacitors or M4 changed, extracted (2026-12-26), showed that the capacitors set the state. With
both removed, out came up high at slow_cold only, and with M4 narrowed to 1 um as well, out came up
low at every corner, so the wider M4 works slightly against the skew. The capacitors hold out low
with the wider M4 in all 24 samples of the powerup row and in 60 further samples, so M4 stays as
drawn and its comment now says what sets the state.
