Mirror pole at the buffer's crossover
=====================================

With a mirror of four 20u/8u units a side, stab gave 49.2 deg at ss transistors with bcs passives
(-20 C, VDDA 3.0 V) and 51.5 deg at fast_hot with VDDA 3.0 V, below the 55 deg row, and a unity-gain
frequency of 16.4 MHz at tt and 20.5 MHz at fast_hot. The operating point showed why: the mirror
carried 3.75 pF of gate capacitance on 0.26 mS, a pole near 11 MHz, right at crossover. Above that
pole only half of the pair's current reaches the output, which both lowers the crossover and costs
phase through the pole and zero of the mirror.

Fix: the mirror and the bias unit that it copies are 12u/4u (two units a side), which puts the pole
near 40 MHz, and Cc sets the crossover instead. With the tail at four units, the pair at 4 x 50u/2u
and Cc at 2.4 pF, stab gives 68.3 deg to 72.6 deg at the three corners and 64.8 deg at the worst
crossing (scratch runs of the stab deck, 2026-12-25, and the corner runs recorded in the design
review).
