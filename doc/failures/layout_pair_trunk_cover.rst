Metal3 over one side of the pair
================================

The stage trunk crossed the input pair at x = 92.5 um, over the gates of the units in that column,
and ended at y = 128.5 um, inside the upper row. It covered the whole lower unit (A) and 13.6 um of
the upper one (B), so Metal3 lay over 50.0 um2 of A gate and 13.6 um2 of B gate. The mirror trunk
ran in a gap between units but also stopped inside the upper row, where the units beside that gap
are both B.

Fix: the stage trunk moves into the gap at x = 95 um, and the mirror and stage trunks run on to
y = 173 um, past both rows. The lower row is the upper row with A and B exchanged, so every trunk
that runs in a gap over both rows has one A and one B unit on each side. Metal3 now covers no gate
area of either device.
