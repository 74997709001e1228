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
     - M2 and M3 (8 units each) and 4 dummies in two rows of ten, 5 um pitch, one n-well with an
       n-tap ring and a centre tap column on VDDA
     - 51.4 to 109.2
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
     - C1, 44 um by 44 um MIM
     - 97.4 to 142.6
     - -42.6 to 2.6
   * - wesel_bias
     - M1 in the source row's slot at (70, 200), M2 in its own n-well on vb1 at (70, 213.5), M3 in a
       p-tap ring at (70, 232)
     - 63.4 to 74.9
     - 193.3 to 240.6

Nets between areas run on Metal3 trunks: inp, inn and tail on the left of the pair, mirror and
stage at x = 90.5 and 92.5, out at x = 85 from the cascode drains down to the driver, and vdda from
the pair's ring up to the source row. The mirror, stage and out trunks cross the right half of the
pair on Metal3, where the pair has no Metal3 of its own. Buses inside an area are Metal2 across the units, with a Via1 on
each unit's source or drain strip that belongs to the bus.

Matching
--------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - devices
     - arrangement
   * - pair (M2 A, M3 B)
     - Upper row D A B B A A B B A D, lower row D B A A B B A A B D, so both devices have their
       centroid at the middle of the array in x and in y. The centre tap column stands on that
       axis, between the fifth and sixth unit of each row. Every unit has the same orientation in x, and the lower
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
With ten units a row the middle of the pair lay 28 um from the ring, and the kit's deck failed LU.a
(P+ Activ in an n-well within 20 um of an n-tie) there, so a tap column runs down the pair's axis of
symmetry.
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
     - 144.3
     - 253.83
     - 36628
   * - wesel_core
     - 144.3
     - 287.76
     - 41524

Build
-----

``make layout`` runs layout/wesel_core.tcl in Magic with the kit's start-up file and writes
build/gds/wesel_bias.gds and build/gds/wesel_buffer.gds. Magic writes rppd without EXTBlock, so
layout/finish_gds.py then adds EXTBlock over the pSD of each resistor body and assembles
build/gds/wesel_core.gds from the two files. The GDS files are never committed.

Runs
----

All runs below were made on 2026-12-25 on the layout of this commit, with the pair at eight units a
side and Cc at 2.9 pF. The figures come from the extracted netlists (capacitance only) unless the
table says schematic.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - command
     - result
   * - ``make layout``
     - three GDS files, EXTBlock on 2 resistor bodies
   * - ``signoff run signoff/wesel_core.toml -j 3``
     - SIGNOFF PASS: drc 0 errors and lvs match on both cells, every row met at every corner, both
       planted faults caught
   * - ``make rules``
     - lub_violations = 0 and wide_space_violations = 0 for wesel_bias, wesel_buffer and wesel_core
   * - ``signoff sim signoff/wesel_core.toml psrr stab startup --corner tt,slow_cold,fast_hot``
     - the extracted figures in the table below
   * - the same with ``--schematic``
     - the schematic figures in the table below

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - rejection at 100 kHz (dB), extracted
     - 44.4
     - 43.2
     - 45.3
   * - rejection at 100 kHz (dB), schematic
     - 44.5
     - 43.2
     - 45.4
   * - rejection at 1 MHz (dB), extracted
     - 24.5
     - 23.2
     - 25.4
   * - phase margin, worst of codes 3, 128 and 252 (deg), extracted
     - 74.0
     - 72.6
     - 70.6
   * - phase margin (deg), schematic
     - 71.3
     - 71.1
     - 67.7
   * - start-up: time from the end of the VDDA ramp (us), extracted
     - 0.007
     - 0.015
     - 0.007

The phase margin of the extracted core is 2 deg to 3 deg above the schematic's. The extracted
netlist gives every unit its drawn junction areas, where the schematic leaves them to the model.
That difference was not traced further. In the netlist that ``signoff extract signoff/wesel_core.toml
wesel_buffer`` wrote, the wiring adds 221 fF to stage, 229 fF to out, 90 fF to mirror and 104 fF to
tail.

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
     - 44.0
     - 44.8
   * - phase margin (deg)
     - 81.9
     - 65.2
   * - start-up from the end of the ramp (us)
     - 0.007
     - 0.007

The rows pm and startup are the project's own. The core benches drive the cells from a 0.6 V source
behind an rppd of w = 3 um and l = 104 um (about 9 kohm, the ladder's output resistance) with 5 pF on OUT, and instantiate
nothing else of the macro. No mismatch was simulated on the core, and the density and antenna rules
were not run. vb2 is not joined between the two cells inside the layout. The macro netlist joins it
and keeps an estimated 10 fF on it.

Planted faults
--------------

tests/faults/pair_well_on_tail.patch ties the pair's ring to the two tail buses and removes its
link to the VDDA rail, so the n-well of the pair and its dummies sits on tail. Sign-off's fault
check rebuilds the layout with ``make layout`` and lvs of wesel_buffer fails on the pair's body
terminals.

tests/faults/rz_left_out.patch leaves Rz out of both the schematic and the layout script, with a
wire in its place, so LVS still matches and Cc runs straight from the driver's gate to OUT. The
core's stab then reads 46.8 deg at tt and 43.3 deg at fast_hot, and the row pm fails.
