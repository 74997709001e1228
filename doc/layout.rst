Layout of the drawn core
========================

The drawn core is the output buffer (wesel_buffer) and its bias branch (wesel_bias), each a cell of
its own, drawn by one Magic script, layout/wesel_core.tcl. The script takes every transistor,
resistor and capacitor from the kit's Magic device generators and draws every wire, tap and ring as
an explicit box. The two cells share one coordinate system (um), so wesel_core holds both without
an offset, and the bias unit then stands in a free slot of the buffer's current-source row.

.. image:: wesel_core_layout.png
   :width: 45%

The figure shows wesel_core.gds from ``make layout`` followed by ``python3 layout/plot_layout.py``
(Activ, GatPoly, Metal1 to Metal3, NWell, MIM, TopMetal1 and the resistor marker), from the runs of
2026-12-25 listed below.

Floorplan
---------

Every unit has a single finger at the schematic's w and l, so each schematic device with m = N is
N units. In the pair, and in the source and cascode rows, the gate contact heads of the two rows
face away from each other, so that each row's gate bus runs along its outer edge.

.. list-table::
   :header-rows: 1
   :widths: 20 44 18 18

   * - area
     - contents
     - x (um)
     - y (um)
   * - source row
     - M6 (10 units), M1 (2), free slot at x = 70, M1 (2), M6 (10), a dummy at each end, 5 um pitch,
       one n-well on VDDA with an n-tap ring
     - -1.7 to 141.7
     - 193.3 to 206.7
   * - cascode row
     - M7 (20 units) and a dummy at each end, own n-well and n-tap ring on net source
     - 11.9 to 128.1
     - 179.4 to 191.2
   * - input pair
     - M2 and M3 (4 units each) and 4 dummies in two rows, 5 um pitch, one n-well with an n-tap
       ring on VDDA
     - 51.4 to 89.2
     - 51.8 to 172.2
   * - mirror
     - M4 and M5 (2 units each) and 2 dummies, 6.4 um pitch, p-tap ring on VSSA
     - 46.5 to 89.1
     - 25.9 to 45.1
   * - level shift
     - R2, upright beside the mirror
     - 39.3 to 40.7
     - 14.4 to 55.6
   * - driver
     - M8 (30 units) in three groups of ten between four p-tap columns, 2.8 um pitch, p-tap ring
     - -0.3 to 87.9
     - -47.1 to 10.6
   * - Rz
     - R1, upright between the driver and Cc
     - 93.8 to 96.2
     - -37.9 to -14.6
   * - Cc
     - C1, 40 um by 40 um MIM
     - 99.4 to 140.6
     - -40.6 to 0.6
   * - wesel_bias
     - M1 in the source row's slot at (70, 200), M2 in its own n-well on vb1 at (70, 213.5), M3 in a
       p-tap ring at (70, 232)
     - 63.4 to 74.9
     - 193.3 to 240.6

Nets between areas run on Metal3 trunks: inp, inn and tail on the left of the pair, mirror and
stage on its right, out at x = 85 from the cascode drains down to the driver, and vdda from the
pair's ring up to the source row. Buses inside an area are Metal2 across the units, with a Via1 on
each unit's source or drain strip that belongs to the bus.

Matching
--------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - devices
     - arrangement
   * - pair (M2 A, M3 B)
     - Upper row D A B B A D, lower row D B A A B D, so both devices have their centroid at the
       middle of the array in x and in y. Every unit has the same orientation in x, and the lower
       row is mirrored in y. The dummies are shorted to the ring (gate, source and drain on VDDA).
   * - mirror (M4 A, M5 B)
     - D A B B A D in one row, with the dummies shorted to the p-tap ring.
   * - bias and copies
     - The source row holds 24 units of the same w and l with one gate bus on vb1. The four tail
       units (M1 of the buffer) sit either side of the central slot and the twenty output-source
       units (M6) outside them. In wesel_core the bias unit (M1 of wesel_bias) fills the slot, so
       the reference device is at the centroid of every current that copies it. The slot is left
       empty in wesel_buffer, and the ring's top side stops 0.5 um short of it on each side for
       the bias cell's own well tie. In wesel_core the bias cell's Via1 lands on the buffer's vb1
       bus and its tie's Metal1 overlaps the ring, so vb1 and vdda join there.
   * - Cc and Rz
     - Rz sits between the driver and Cc. Its upper head lies on the driver's lower out bus, its
       lower head goes to the bottom plate of Cc (Metal5, net zero), and the top plate (TopMetal1,
       net stage) drops through a TopVia1 to Via2 stack onto the stage bus that also feeds the
       driver gates.

The guard ring of the pair is its n-tap ring on VDDA and that of the mirror a p-tap ring on VSSA.
The driver's p-tap columns keep every point of its N+ Activ within 13 um of a tie, against the 20 um
of LU.b.

Two of the kit's rules set the pitches. Separate ThickGateOx regions closer than 0.86 um fail TGO.e,
so the NMOS units stand 2.8 um (driver) and 6.4 um (mirror) apart. The rings and tap columns use
thin-oxide taps, which carry no ThickGateOx and need only 0.27 um to it (TGO.b).

Cell sizes
----------

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - cell
     - width (um)
     - height (um)
     - area (um2)
   * - wesel_bias
     - 11.53
     - 47.33
     - 546
   * - wesel_buffer
     - 143.4
     - 253.83
     - 36399
   * - wesel_core
     - 143.4
     - 287.76
     -

Build
-----

``make layout`` runs layout/wesel_core.tcl in Magic with the kit's start-up file and writes
build/gds/wesel_bias.gds and build/gds/wesel_buffer.gds. Magic writes rppd without EXTBlock, so
layout/finish_gds.py then adds EXTBlock over the pSD of each resistor body and assembles
build/gds/wesel_core.gds from the two files. The GDS files are never committed.

Runs
----

All runs below were made on 2026-12-25 on the layout of this commit. The figures come from the
extracted netlists (capacitance only) unless the table says schematic.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - command
     - result
   * - ``make layout``
     - three GDS files, EXTBlock on 2 resistor bodies
   * - ``signoff run signoff/wesel_core.toml -j 3``
     - SIGNOFF PASS: drc 0 errors and lvs match on both cells, every row met at every corner, the
       layout fault caught by lvs
   * - ``python3 -m wesel.latchup build/gds/CELL.gds``
     - lub_violations = 0 for wesel_bias, wesel_buffer and wesel_core
   * - ``python3 -m wesel.metal_spacing build/gds/CELL.gds``
     - wide_space_violations = 0 for the same three files
   * - the kit's KLayout decks (ihp-sg13g2.drc and sg13g2_maximal.drc, flat, one thread) on
       wesel_core.gds
     - 0 violations
   * - ``signoff sim signoff/wesel_core.toml psrr stab --schematic --corner tt,slow_cold,fast_hot``
     - the schematic figures in the table below

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - rejection at 100 kHz (dB), extracted
     - 49.7
     - 48.1
     - 50.5
   * - rejection at 100 kHz (dB), schematic
     - 49.7
     - 47.9
     - 50.6
   * - rejection at 1 MHz (dB), extracted
     - 29.7
     - 28.1
     - 30.8
   * - phase margin, worst of codes 3, 128 and 252 (deg), extracted
     - 73.4
     - 73.3
     - 69.4
   * - phase margin (deg), schematic
     - 71.7
     - 72.6
     - 67.5
   * - unity-gain frequency at code 128 (MHz), extracted
     - 14.8
     - 8.1
     - 19.5
   * - start-up: time from the end of the VDDA ramp (us), extracted
     - 0
     - 0
     - 0
   * - start-up: time from the start of the VDDA ramp (us), extracted
     - 7.8
     - 9.2
     - 6.6

The phase margin of the extracted core is 1 deg to 2 deg above the schematic's. The extracted
netlist gives every unit its drawn junction areas, where the schematic leaves them to the model.
That difference was not traced further. The extracted wiring capacitance is 198 fF on stage,
228 fF on out and 67 fF on mirror.

The same three benches were also run once outside CI at the crossings of the supply range, with
``signoff sim signoff/wesel_core.toml psrr stab startup --corner slow_cold --at vdd=3.6`` and
``--corner fast_hot --at vdd=3.0``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure, extracted
     - slow_cold, VDDA 3.6 V
     - fast_hot, VDDA 3.0 V
   * - rejection at 100 kHz (dB)
     - 49.3
     - 50.0
   * - phase margin (deg)
     - 80.3
     - 65.9
   * - start-up from the end of the ramp (us)
     - 0
     - 0

The rows pm and startup are the project's own. The core benches drive the cells from a 0.6 V source
behind one ladder unit (rppd, w = 3 um, l = 104 um) with 5 pF on OUT, and instantiate nothing else
of the macro. No mismatch was simulated on the core, and the density and antenna rules were not
run.

Layout fault
------------

tests/faults/pair_well_on_tail.patch ties the pair's ring to the two tail buses and removes its
link to the VDDA rail, so the n-well of the pair and its dummies sits on tail. Sign-off's fault
check rebuilds the layout with ``make layout`` and lvs of wesel_buffer fails on the pair's body
terminals.
