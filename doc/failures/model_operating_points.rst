Model operating points with mismatch
====================================

The first model bench found the ladder's unit and switch resistances from operating points at codes
85 and 170, took the buffer's transfer from a DC sweep of VREFH at code 255, and ran rejection and
noise from an operating point at code 128, each deck with the sample's mismatch. At tt and fast_hot
every run converged directly. At slow_cold, samples 1 and 4 of seed 1 needed gmin stepping and then
ngspice's transient fallback, at code 85, at code 255 and, in a later run, at code 128. A run of
single operating points of sample 1 failed at codes 16, 85, 252, 254 and 255 and converged at 0, 1,
2, 3, 4, 64, 128 and 170, with singular-matrix warnings at the node between Rz and Cc and at the
first precharge tap. More Newton iterations (itl1 = 2000) did not help. The bench refuses a
transient fallback, because it can leave a level-shifter latch on the wrong side.

Fix: the model reads the ladder from lin's own transient, which steps through every code without an
operating point. Its deck is lin's deck with more saves and reads, so the mismatch draws are lin's.
Unit resistances come from the operating-point values of the last time point (code 255), each
switch from its leg's voltages at the end of the holds of codes 85 and 170, and the buffer's
transfer from V(OUT) and V(lad) at the end of every hold. Rejection and noise are taken without
mismatch, as the psrr and noise benches run, at the same corner.
