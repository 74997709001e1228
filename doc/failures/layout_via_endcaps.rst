Via1 endcaps on gate stubs
==========================

Gate stubs are 0.26 um Metal1 lines from the contact head of a unit to its Metal2 bus, with a Via1
at the bus. The first cut ended each stub 0.13 um past the via's centre, so Metal1 passed the
0.19 um cut by only 0.035 um and the deck reported V1.c1 (Metal1 endcap enclosure of Via1,
0.05 um) 86 times in wesel_buffer. The 0.26 um Metal2 jog of vb2 in wesel_bias failed M2.c1 in
the same way.

Fix: stubs end 0.2 um past the via's centre, and the vb2 jog is 0.5 um wide.
