rhigh written without nSD
=========================

The first GDS of the test mux held no nSD (7/0) on the two step gate resistors (Rpre2g1 and
Rpre2g2). Magic's technology describes nSD over every rhigh body, yet its GDS writer left it out, as
it leaves out EXTBlock, so Magic wrote each rhigh exactly as an rppd of the same size. Magic reads a
poly resistor back as rhigh only where nSD covers it, so extraction would have given two rppd of
about 180 kohm in place of 1 Mohm, and LVS would have failed on the device kind. Listing the layers
of build/gds/wesel_testmux.gds with KLayout showed it (2026-12-26), and ``cif see NSD`` in Magic
showed that the layer is computed but not written.

Fix: layout/finish_gds.py, which already adds EXTBlock to every GDS that Magic writes, copies the
pSD of every rhigh cell to nSD before it adds EXTBlock over both kinds of body. ``signoff run
signoff/wesel_testmux.toml --only drc,lvs`` then found no DRC error and matched 25 devices, the two
rhigh among them.
