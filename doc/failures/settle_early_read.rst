Settle read the final level before OUT had settled
==================================================

settle took the final level of each edge 4.95 us after it and measured the settling time against
that level. After the fall into code 0, OUT was still creeping down (see "Driver gate wound up at
code 0"), so the level read was 0.1 mV above where OUT ended and the fall was reported to settle in
714 ns at slow_cold, where it needed 810 ns.

Fix: the deck only writes the waveform, and wesel.settle finds each code edge from the bit sources,
takes the final level at the end of its hold and voids the run when OUT moves by more than 0.05 LSB
over the last microsecond of any hold. The bench also steps 0 to 1, 1 to 0, 0 to 3, 3 to 0,
0 to 127 and 127 to 128, and prints settle_code0_ns and settle_fine_ns beside settle_ns. The old
circuit voids this bench at slow_cold (0.069 LSB over the last microsecond after 255 to 0).

With 3 us holds, the planted fault that leaves the rest switch out voided seven of its eight
settle_code0 runs instead of failing them, because OUT was still moving 3 us after 0 to 1 (by up to
0.21 LSB at slow_cold) and after 255 to 0. A void is no value, so the row never went from pass to
fail. The holds at code 0 and at code 1 now last 5 us, which a wound-up loop needs to come to rest,
and the fault then fails the row with values: 0 to 1 took up to 1357 ns at slow_cold, three of eight
runs above 1000 ns (settle_code0 on a patched copy, 2026-12-26). The circuit without the fault
printed the same figures as with 3 us holds.
