Ladder DNL bench over its CPU share
===================================

The drawn ladder's configuration was planned at about 400 core-seconds for its three corners, ten
mismatch samples a corner and its planted fault. A whole run,
``signoff run signoff/wesel_ladder.toml -j 2`` (2026-12-26), took 1440 core-seconds and 12.3
minutes of wall time. The row's 30 runs and the fault's 30 runs took 358 s and 377 s of that wall
time on two jobs, about 720 core-seconds each.

Magic extracts every finger of a switch as a device of its own, so the extracted ladder holds 576
PSP transistors beside its 29 units, against 18 in the schematic. An iteration costs about 9.5 ms,
and every code change that flips a leg's switches needs about 8 Newton iterations, where a sweep
step that flips nothing needs 2. A run of the 250 fitted codes therefore takes about 20 s of
analysis and 3 s of parsing.

Tried on a copy of one run's deck at tt: the sweep in Gray-code order, so that one leg flips a step
(2051 iterations against 2128), reltol from 1e-2 to 1e-7 (1925 to 2152), bypass=1 (no change) and
KLU (2420 iterations, slower). None of them shortens the run by more than 10%. The sweep now leaves
out codes 0 to 2 and 253 to 255, which the endpoint fit does not use.

The planted fault now aims at a row of its own, dnl_nominal (the same bench at tt without
mismatch, one run), so it no longer repeats the 30 runs of the specification's row. Fingers four
times as wide would cut the device count by four, but the schematic's switch (ng = 40, w = 10 um a
finger) would then differ from the drawn one, so the row's own runs stay as they are.
