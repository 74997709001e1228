Operating point at the lowest codes
===================================

After the buffer was resized, the guesses that psrr, noise and stab gave for OUT, lad, vb1 and vb2
no longer sufficed. stab at tt lost code 128 on one path (the operating point failed and the loop
gain read 10.9 dB at 1 kHz), idd and settle at code 0 needed gmin and source stepping, and stab at
slow_cold needed dynamic gmin stepping at code 3. At code 0 the driver is out of saturation and its
gate sits near 1.1 V, not at its mid-scale 0.6 V, and every level-shifter latch can start on either
side.

Fix: benches/guesses.inc gives every latch its settled side for the bench's code and path, and the
bias, tail, mirror and driver gate their levels, with the driver gate at 1.1 V at code 0 and 0.7 V
below code 8. Every bench that starts from an operating point includes it, and the run logs of stab,
psrr, noise, lin, idd, settle and func at tt, slow_cold and fast_hot hold no gmin or source stepping.

entry, testpath and ladder_entry still started with dynamic gmin stepping once the core was
extracted (their logs at tt on 2026-12-25). They now include the same guesses, at code 0 with the
paths off for entry and testpath and at code 255 on the buffered path for ladder_entry. Copies of
the three decks cut to their operating point converged without any stepping at tt, slow_cold and
fast_hot.
