Code-0 decoder stopped the operating point
==========================================

Once the code-0 flag was decoded by two NOR4 and an AND2 in the analog top, the operating point of
stab at code 128 failed at tt (gmin and source stepping failed, then the transient operating point),
and settle needed gmin stepping at slow_cold. The series PMOS of a NOR4 whose first input is high
leave their inner nodes with no path but leakage, and Newton did not find them from zero.

Fix: benches/decoder_guesses.inc, which guesses.inc includes, gives the three gates' outputs and
every inner node of their stacks a guess from the bench's code (the node below an off PMOS sits at
the output), and startup, which starts from 0 V on VDDA, includes it at code 128. With it no log of stab or
settle at tt, slow_cold and fast_hot, of lin, idd, psrr, noise, func and ladder_entry at tt, or of a
startup run at tt showed gmin stepping, source stepping or a transient operating point (schematic
runs of 2026-12-26).
