Systematic offset with a short mirror
=====================================

Shortening the mirror to move its pole (see the note on the mirror pole) raised its output
conductance, and the buffer's systematic offset grew to -2.2 mV at tt and -5.2 mV at fast_hot in the
scratch operating points. The weak-inversion driver holds the first stage's output near 0.5 V to
0.67 V while the mirror's diode sits near 0.9 V, so the two mirror halves see a drain voltage 0.27 V
to 0.44 V apart. An offset of that size would also move OUT at the ladder-path entry, where the
ladder gate closes onto ATEST, which rests at the level of OUT.

Fix: a 10 kohm rppd between the mirror's gate node and the diode's drain drops the diode's drain by
the mirror current times R, so both halves see nearly the same drain voltage. The drop grows with the
bias current, as the difference it cancels does. The scratch operating points then gave -0.20 mV at
tt, -0.14 mV at slow_cold and -0.34 mV at fast_hot at mid-scale.
