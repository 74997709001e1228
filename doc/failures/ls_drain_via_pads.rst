Shifter drain vias without Metal2 pads
======================================

The first cut of wesel_ls stacked a Via2 straight on the Via1 of every drain that lies under its
Metal3 riser (the pull-downs, the VDDD inverter and the PMOS of the first inverters), and joined
the other drains to their risers with 0.26 um Metal2 stubs that ended at the edge of the via. Magic
wrote only the 0.26 um Metal2 square of the via type there, and the kit's deck reported M2.c1
(Metal2 endcap enclosure of Via1) 20 times, V2.c1 (Metal2 endcap enclosure of Via2) 12 times and
M2.d (Metal2 area at least 0.144 um2) 6 times in
``signoff run signoff/wesel_ls.toml --only drc,lvs`` (2026-12-26).

Fix: the drain procedure paints a 0.4 um Metal2 pad under each via of a stub, so every cut has
0.1 um of Metal2 on every side and every pad holds 0.16 um2.
