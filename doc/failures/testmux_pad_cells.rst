Pad cells in a configuration of kind analog
===========================================

The first signoff/wesel_testmux.toml listed the kit's analog pad cells as [[cell]] entries with
their schematics, as the macro's configuration does. ``signoff sim signoff/wesel_testmux.toml
testpath --corner tt`` then gave no value: "sg13g2_Clamp_N20N0D has no layout" (2026-12-26). In kind
analog every cell that a deck reaches is simulated from its extraction, and every sg13g2_ name in a
deck counts as a cell.

Fix: the pad is assembled as testmux_pad in benches/testmux_pad.inc, and the configuration loads
that file and the kit's IO netlist as model files ([spice] include), so the deck names no sg13g2_
cell. The same command then measured 0.079 LSB at tt.
