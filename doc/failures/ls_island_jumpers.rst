Supply jumpers of the VDDD island
=================================

The sources of the VDDD inverter reach VSSD and VDDD over the VSSA and VDDA rails on Metal2
jumpers. The first jumpers dropped from a Via1 on the source strip of each device and ended 0.13 um
past the via centres, so the kit's deck reported M2.c1 (Metal2 endcap enclosure of Via1) 4 times,
and the lower jumper passed 0.18 um from the pad of the NMOS drain via, which failed M2.b (Metal2
space, 0.21 um). The run was the second ``signoff run signoff/wesel_ls.toml --only drc,lvs`` of
2026-12-26.

Fix: the jumpers start on the Metal1 of the island's taps, 1.2 um left of the drains, and end
0.2 um past each via.
