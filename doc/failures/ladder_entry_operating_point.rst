Operating point of the ladder entry bench
=========================================

The first run of ladder_entry at slow_cold, which starts at code 255 with the buffered path closed,
failed Newton, gmin and source stepping and fell back to a transient operating point. Starting
guesses by .nodeset for OUT, lad, ATEST, the pad, vb1 and vb2 did not help.

Fix: ATEST and the pad are held by .ic at their settled level (1.1947 V) during the operating point.
Newton then converged without stepping at slow_cold, tt and fast_hot and in every mismatch sample.
The hold is released at time 0 and ATEST settles through the isolation resistor in about 130 ns,
long before the path change at 2 us. The figures matched those of the fallback run at slow_cold.
