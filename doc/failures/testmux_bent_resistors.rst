Bent resistors from the snake generator
=======================================

Rpre1a and Rpre1b (l = 80 um, b = 3) and the rhigh pair (l = 112 um, b = 2) are bent in the
schematic. Drawn with the kit's Magic generator in snake form (``nx 4 snake 1``), a scratch cell
extracted by Magic 8.3.629 gave one rppd of l = 644.68 um and w = 1.71 um with both ends on one
net, so neither LVS nor the extracted netlist could use it (2026-12-26).

Fix: every resistor is one straight stripe of the schematic's centre-line length, (b + 1) l +
b (2 w + 0.18 um), which is 323.54 um for Rpre1a and Rpre1b and 338.36 um for the rhigh pair. Sign-off
reads such a stripe back as the bent device. ``signoff extract signoff/wesel_testmux.toml
wesel_testmux`` gave l = 80 um, b = 3 and l = 112 um, b = 2, the schematic's values.
