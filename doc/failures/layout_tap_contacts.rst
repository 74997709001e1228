Tap contacts on the diffusion edge
==================================

The first cut painted every substrate and well tap as one box of Magic's contact type (psc, nsc),
0.6 um wide. Magic fills such a box with cuts right up to its edge, so the kit's deck reported
Cnt.c (Activ enclosure of Cont, 0.07 um) 2354 times in wesel_buffer and 324 times in wesel_bias,
and Cnt.g2 (pSD overlap of Cont, 0.09 um) 768 and 152 times.

Fix: the ``tap`` procedure paints the diffusion (psd, nsd) and Metal1 over the whole strip and the
contact type 0.07 um inside it. Metal1 over the whole strip also lets wires and dummy plates end
on the ring's edge.
