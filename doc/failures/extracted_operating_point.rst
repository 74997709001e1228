Operating point of the extracted core
=====================================

The first CI run with the rest switch (commit bfc5619) voided stab at tt and at fast_hot with VDDA
3.0 V: on the extracted core the operating point at codes 3, 128 and 252 needed gmin stepping, which
then failed, and ngspice fell back to a transient operating point that did not converge either. The
schematic runs had converged with the same guesses. The first Newton step reported a singular matrix
at the node between Rz and Cc, and gmin stepping a singular matrix at the test mux's first precharge
tap, which sits between a resistor and an open gate.

Fix: every simulation of both configurations has rshunt=1e12 among its options, a 1 Tohm resistor
from every node to ground, which gives each such node a path at DC and draws at most 3.6 pA at VDDA.
With it stab at the three corners and at VDDA 3.0 V, and settle at the three corners, converged on the
extracted core without gmin stepping, source stepping or a transient operating point (``signoff sim
signoff/wesel.toml stab settle --corner tt,slow_cold,fast_hot --samples 0``, 2026-12-26).
