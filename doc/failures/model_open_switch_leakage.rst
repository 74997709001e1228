Model at fast_hot and on the extracted leaves
=============================================

The first CI run of the model built from block decks (commit 64e2031, 2026-12-26) failed two ways.

At slow_cold the operating point at code 170 needed gmin stepping in samples 1 and 2 of the model
bench and in the ladder bench, with a singular matrix at the test mux's first precharge tap, which
is now drawn and extracted. The bench refuses gmin stepping, so the rows model_inl, model_inl_code,
ladder_dnl and the two switch rows had no value there. Fix: the model's static decks (the two
operating points, the sweep of lad and the AC and noise run) carry rshunt=1e12 as stab does, which
moves lad by picovolts. Rerun on copies of the CI run's folders, every one of the 12 model runs
and 3 ladder runs converged without gmin stepping.

At fast_hot the model's INL differed from the transistor INL by 0.027 to 0.029 LSB code by code,
against the row's 0.01 LSB, at every major carry. lad from the model's nodal solve against lad in
lin's transient showed the same error, while the buffer's part agreed within 0.002 LSB, so the
ladder was at fault. At 105 C the open switch of each leg leaks a few nanoamperes, which the solve
had read as a change of the closed switches' and units' conductances. Fix: the solve finds one
leakage current for every open VREFH switch and one for every open VREFL switch beside the
conductances, and the model injects them at each leg's switch node. On the CI run's 12 model
folders it found about 7 nA and 8 nA at fast_hot, and the code-by-code difference fell to 0.0058
to 0.0072 LSB at fast_hot and 0.0052 to 0.0064 LSB at tt and slow_cold, where the two currents,
-0.5 nA and 2.5 nA to 2.8 nA, stand for what the solve cannot place elsewhere rather than for a
leakage. With the ladder's mismatch left out, the difference stays at 0.03 to 0.11 LSB.
