Random offset of the buffer
===========================

The design review holds the buffer's random offset at or below 0.7 mV one sigma, so that the jump of
lad when the ladder gate closes stays well inside the 0.5 LSB entry row. A buffer-only operating
point at mid-scale (the core in unity gain from 0.6 V behind 9 kohm, 30 mismatch samples a corner,
run on a scratch copy of the project on 2026-12-25) gave 0.87 mV at tt, 0.85 mV at slow_cold and
0.91 mV at fast_hot with the pair at four 50u/2u units a side.

The kit's threshold mismatch is 7 mV um for the HV NMOS and 4.5 mV um for the HV PMOS, so the pair
(400 um2 a side) contributes only about 0.32 mV. The rest is the mirror (96 um2 a side), referred to
the input by the ratio of the mirror's to the pair's transconductance, about 0.8 with the pair in
moderate inversion. Only a longer mirror or a larger pair transconductance lowers that term, and a
longer mirror lowers its own pole, which the note on the mirror pole moved above crossover.

Attempts, each on the scratch copy with stab at the three corners and at fast_hot with VDDA 3.0 V:

.. list-table::
   :header-rows: 1

   * - change
     - offset sigma
     - result
   * - mirror and bias unit 6u/8u (same area, half the transconductance)
     - 0.65 mV to 0.67 mV
     - unity gain 5.4 MHz at slow_cold (own row at least 7 MHz), 59.3 deg at fast_hot with 3.0 V,
       systematic offset -2.7 mV at fast_hot; rejected
   * - pair at eight units a side (800 um2)
     - 0.67 mV to 0.69 mV
     - unity gain 15.1 MHz at tt and 19.6 MHz at fast_hot, 57.5 deg at fast_hot with 3.0 V; rejected
   * - pair at eight units a side and Cc raised from 2.4 pF to 2.9 pF (cap_cmim 44 um square)
     - 0.67 mV to 0.69 mV
     - 71.8, 71.4 and 68.4 deg at tt, slow_cold and fast_hot, 63.9 deg at fast_hot with 3.0 V,
       unity gain 13.8 MHz at tt and 7.6 MHz at slow_cold, systematic offset -0.17 mV to -0.29 mV;
       adopted

The wider pair costs rejection. Its drains sit in the n-well on VDDA, so twice the drain junction
capacitance couples the supply onto the driver's gate, against a Cc only 21% larger. psrr at tt went
from 49.7 dB to 44.6 dB at 100 kHz and from 29.7 dB to 24.6 dB at 1 MHz (signoff sim psrr --corner tt
--samples 0, 2026-12-25), still 8.6 dB inside the 36 dB row.

That buffer met 0.7 mV by a few percent only, within the spread of a 30-sample estimate. Once the
code-0 rest switch, the shorter Rz and the two-finger driver changed the extracted netlist, the kit
drew other mismatch for lin's ten samples, and offset_spread read 0.775 mV at slow_cold. A
buffer-only operating point over 100 samples a corner (the drawn core's schematic in unity gain at
0.6 V, a scratch bench run with signoff sim on 2026-12-26) gave 0.52 mV to 0.53 mV for that
buffer, so the row had failed on a ten-sample draw from a sigma only 25% under the limit.

Fix: source degeneration of the mirror. R3 and R4 (rppd, w 2 um, l 24 um, about 3 kohm each) sit
between M4 and M5 and VSSA, and R2 grows from 40 um to 58 um so that M4's drain stays at the
driver's gate level. The degeneration divides the mirror's threshold mismatch at its drain current
by 1 + gm R, about 1.6, while the resistors' own mismatch adds little. The same 100-sample bench
gave:

.. list-table::
   :header-rows: 1

   * - source resistors
     - offset sigma (tt, slow_cold, fast_hot)
     - result
   * - none (the buffer above)
     - 0.52, 0.53, 0.52 mV
     - 25% margin only
   * - w 2 um, l 80 um (about 10 kohm), R2 80 um
     - 0.29, 0.31, 0.34 mV
     - at fast_hot the drop of 0.36 V put M5 in triode under the driver's 0.51 V gate, systematic
       offset -7.5 mV; rejected
   * - w 2 um, l 40 um (about 5 kohm), R2 60 um
     - 0.33, 0.37, 0.34 mV
     - phase margin of the core 59.7 deg at fast_hot, systematic offset -0.9 mV; rejected
   * - w 2 um, l 24 um (about 3 kohm), R2 58 um
     - 0.37, 0.41, 0.38 mV
     - adopted

The adopted drop is 29 mV at slow_cold, 65 mV at tt and 104 mV at fast_hot, and M4's drain stays
within 15 mV to 40 mV of the driver's gate at every corner, as before. The lower mirror pole costs
3.4 deg of phase margin at fast_hot on the schematic (65.4 to 62.0 deg, and 61.0 to 59.1 deg with
VDDA at 3.0 V), and the gain margin rises from 12.1 to 14.0 dB, from signoff sim signoff/wesel.toml
stab --corner fast_hot --schematic. lin at slow_cold over its ten samples then read 0.447 mV (signoff
sim signoff/wesel.toml lin --corner slow_cold --samples 10, 2026-12-26).
