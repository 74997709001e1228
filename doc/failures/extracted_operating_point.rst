Operating point of the extracted core
=====================================

The first CI run with the rest switch (commit bfc5619) voided stab at tt and at fast_hot with VDDA
3.0 V: on the extracted core the operating point at codes 3, 128 and 252 needed gmin stepping, which
then failed, and ngspice fell back to a transient operating point that did not converge either. The
schematic runs had converged with the same guesses. The first Newton step reported a singular matrix
at the node between Rz and Cc, and gmin stepping a singular matrix at the test mux's first precharge
tap, which sits between a resistor and an open gate.

Fix: stab has rshunt=1e12 among its options, a 1 Tohm resistor from every node to ground, which
gives each such node a path at DC and draws at most 3.6 pA at VDDA. With it stab converged on the
extracted core at the three corners and at VDDA 3.0 V without a transient operating point
(``signoff sim signoff/wesel.toml stab --corner tt,slow_cold,fast_hot --samples 0``, 2026-12-26).
At slow_cold its first operating point, at code 3, still goes through gmin stepping, which
completes. That is a DC homotopy and no figure depends on it, but the guesses do not yet reach
that point directly, and it is recorded here as open. The option was first given to every simulation, and in the next CI run
(commit 450fddf) it made the co-simulated benches entry, func and testpath five to ten times slower
(7112, 2395 and 2250 core-seconds), so it is kept to stab.

The same CI run stopped the ladder bench at tt, whose operating point at code 170 needed gmin
stepping. There the inner nodes of both NOR4 stacks of the code-0 decoder sit between two off
PMOS, and a guess of 0 V for them failed where any guess from 0.3 V to 1.2 V converged. The guesses
now put such a node halfway between VDDD and 0 V, in benches/decoder_guesses.inc, which
guesses.inc and startup both include. An operating point at every code at the three corners, on
the ladder bench's deck with the extracted core, then needed gmin stepping at 2 of 768 (codes 12 and
192 at fast_hot), neither of them a code that a bench starts from.

The mirror's source degeneration moved the tail and mirror nodes, and the drawn core's own stab then
needed ngspice's transient fallback at codes 128 and 252 at slow_cold and fast_hot, with a singular
matrix at the node between Rz and Cc (``signoff sim signoff/wesel_core.toml stab``, 2026-12-26).
Guesses for the new source nodes and a tail guess fitted to the operating points (1.41 V plus 0.74
times the input) were not enough, and a guess on the Rz node itself then broke the planted fault
rz_left_out in the CI run of 64e2031, because the fault removes that node and ngspice rejected the
.nodeset. Fix: core_stab carries rshunt=1e12 as stab does, and the guess on the Rz node is gone. The
core's stab then converged directly at the three corners, and the fault failed the phase-margin row
at 44.9 deg (tt) and 40.6 deg (fast_hot) on a patched copy.
