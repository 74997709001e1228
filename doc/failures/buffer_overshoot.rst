Overshoot of the full-scale rise
================================

The full-scale rise in settle peaked at 1.616 V at slow_cold, 0.42 V above the final level, and at
1.534 V at fast_hot. The output stage (160 uA) could not follow the first stage's slew (80 uA into
2.4 pF, 33 V/us at tt) into 5 pF and Cc, because that needs Iout above Itail (1 + CL/Cc), about 250 uA.
The driver's gate therefore fell to ground during the slew, the Miller loop opened, and OUT rose at
the output stage's rate until the gate had been recharged from 0 V, well past the final level.

Fix: the tail is four bias units (40 uA at tt) and the output stage twenty (200 uA), so the output
stage has 1.6 times the current that the first stage's slew needs with Cc at 2.4 pF. settle now prints
the overshoot of each edge, and the row overshoot bounds it at 120 mV. Scratch settle runs at the three
corners and four crossings gave at most 14.8 mV (fast_hot).
