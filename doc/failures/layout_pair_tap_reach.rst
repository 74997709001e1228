Pair too wide for its well ties
===============================

Widening the input pair to ten units a row (eight active units a side and the end dummies) put the
middle of each row 28 um from the pair's n-tap ring. The kit's DRC deck then reported eight LU.a
errors in wesel_buffer (P+ Activ in an n-well farther than 20 um from an n-tie), at the middle units
of both rows (``signoff run signoff/wesel_core.toml --only drc,lvs``, 2026-12-25).

Fix: an n-tap column runs down the pair's axis of symmetry, between the fifth and sixth unit of each
row, from the ring's lower side to its upper side. It sits on the centroid axis, so both halves of
the pair see it alike. DRC then found no errors and LVS still matched.
