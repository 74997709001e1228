Driver gate wound up at code 0
==============================

At code 0 the ladder sits at VREFL, 0 V, and OUT cannot follow it, because the driver must sink the
whole output-stage current at a few hundred microvolts. The loop railed and the first stage drove
the driver's gate to 1.04 V at slow_cold and 1.13 V at fast_hot (DC sweep of the buffer with its
bias, schematic), where code 1 needs 0.77 V and 0.75 V. Every step out of code 0 then had to pull the
gate back with an input error of a few millivolts: 0 to 1 took 873 ns to 0.5 LSB at slow_cold
without mismatch, and OUT was still falling 3 us after a step into code 0, by 0.068 LSB over the
last microsecond (settle at slow_cold on the schematic, 2026-12-26).

Four attempts came before the fix, each run with the same DC sweep and settle on the schematic.

- An NMOS from the tail to VSSA, gated by the driver's gate, starved the pair at code 0 without
  moving code 3, since the current it takes is common to both halves. The starved state latched:
  on 0 to 255 the step of lad kicked the gate up through the pair's gate-drain capacitance, the
  tail fell to 0.4 V, both halves turned off and OUT stayed at 5 mV for every later code.
- A diode-connected NMOS from the driver's gate to VSSA held the gate down, but any current it
  drew at code 3 shifted the input by that current over the first stage's transconductance. At
  0.3 um by 0.5 um code 3 moved by 0.78 mV (0.17 LSB) at tt, and at 0.3 um by 8 um the gate still
  rose to 0.93 V to 1.0 V at code 0.
- A switched current of a tenth of a bias unit into the gate node at code 0 held OUT 2 mV to
  4.5 mV above lad, so the loop stayed linear. With OUT that low the driver is deep in triode and
  the output stage's gain is about Vds/Vov, near 0.03, so the loop's bandwidth at code 0 fell to
  about 0.2 MHz and a step into code 0 reached 0.586 mV only 1.4 us after its edge at slow_cold.
- A switched weak diode (0.4 um by 2 um) carried only the first stage's small imbalance current,
  so its impedance stayed high and the gate crept for 2 us as before.

Fix: at code 0 a switch (M9) ties the driver's gate to a stiff rest level, a driver-length diode
(M10, 1.8 um by 0.5 um) on one bias unit (M11). The level tracks the driver over the corners and
puts the gate near 0.81 V, so OUT rests at 3.1 mV at tt, 2.9 mV at slow_cold and 3.6 mV at fast_hot,
below code 1 at every corner. The switch is driven by a code-0 flag decoded from the dac bits with
two NOR4 and an AND2 from the kit's standard cells and shifted by a thirteenth level shifter, so no
fitted code ever sees it, and code 3 moved by less than 0.01 uV. On the schematic every step into
or out of code 0 settled to 0.5 LSB within 453 ns at the three corners, and the slowest edge to
0.586 mV was 0 to 1 (822 ns at slow_cold), which the loop's low bandwidth at code 1 sets.
