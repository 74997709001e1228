Wesel10's lin stops in the pad's diodes
=======================================

Wesel10's lin (benches/w10/lin10.sp) steps all 1024 codes with a 0.5 us hold through the whole macro
and the ATEST pad, as Wesel's lin does. At tt without mismatch it stopped with a time step too small
in the pad's DCPDiode at 124.5 us (trtol 40, after 12 minutes) and in its dpantenna diode at
106.5 us (trtol 20). Both times lie on code edges with the test path off. With rshunt added as well,
the run had not finished after the 30 minutes that the sign-off allows a run (``signoff sim
offline/wesel10.toml lin --corner tt --samples 0``, 2026-12-26).

Wesel's lin finishes on the same pad. Wesel10 simulates its 1 kohm test mux from the schematic,
without the wiring capacitance that the extracted test mux puts on ATEST and on the nodes between
its gates, which may leave the pad's diodes on a stiffer node. That cause is not yet shown.

Fix: not made yet. The next attempts are the drawn 1 kohm test mux, extracted as Wesel's is, and a
run with the extracted test mux's capacitances on the schematic's nodes. INL, DNL and the model's
agreement of Wesel10 stand in signoff/pending until lin finishes.
