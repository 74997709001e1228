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
2026-12-26 listed below.

Floorplan
---------

Every unit is one generator cell with the schematic's l, ng and width per finger, so each schematic
device with m = N is N units. All units have a single finger except those of the driver, which have
two. In the pair, and in the source and cascode rows, the gate contact heads of the two rows face
away from each other, so that each row's gate bus runs along its outer edge.

.. list-table::
   :header-rows: 1
   :widths: 20 44 18 18

   * - area
     - contents
     - x (um)
     - y (um)
   * - source row
     - M6 (10 units), M1 (2), free slot at x = 70, M1 (2), M6 (10), a dummy at each end, 5 um pitch,
       one n-well on VDDA with an n-tap ring, and M11 outside the ring at x = -5 in the same well
     - -7.6 to 141.7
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
     - M8 (15 two-finger units) in three groups of five between four p-tap columns, 3.68 um pitch,
       p-tap ring
     - -0.3 to 59.1
     - -47.1 to 10.6
   * - gate lift
     - M9 at x = -6 and M10 at x = -3, left of the driver ring, whose left side ties their substrate
     - -6.9 to -2.1
     - 0.7 to 5.4
   * - Rz
     - R1, upright between the driver and Cc
     - 93.8 to 96.2
     - -32.9 to -14.6
   * - Cc
     - C1, 44 um by 44 um MIM
     - 97.4 to 142.6
     - -42.6 to 2.6
   * - wesel_bias
     - M1 in the source row's slot at (70, 200), M2 in its own n-well on vb1 at (70, 213.5), M3 in a
       p-tap ring at (70, 232)
     - 63.4 to 74.9
     - 193.3 to 240.6

Nets between areas run on Metal3 trunks: inp, inn and tail on the left of the pair, mirror and stage
at x = 90.5 and 95, out at x = 85 from the cascode drains down to the driver's out buses, and vdda
from the pair's ring up to the source row. Along the left edge, rest runs at x = -9 from M11 down to
M9 and M10, and vssa at x = -11 from the driver's vssa bus up to the bias cell. vb2 rises from its
bus under the cascode row at x = 75 and x = 72.5, through gaps in the cascode and source rows, to
the bias cell. Buses inside an area are Metal2 across the units, with a Via1 on each unit's source
or drain strip that belongs to the bus. The driver's two out buses (y = -5 and -15) run on past the
driver ring to the out trunk, and the lower one on to Rz. A Metal1 strap at x = 57 joins the top of
the driver ring to the mirror ring. lift enters on Metal2 at the left edge (x = -12.5, y = -1.5).

Driver
------

Each driver unit is the generator's two-finger cell (w = 50 um a finger, l = 0.5 um). Its middle
strip, 0.38 um wide, is the drain of both fingers and carries a Via1 to each out bus, and the two
outer strips, 0.34 um wide, are sources with a Via1 to each vssa bus. Every finger has a gate
contact head of its own, with its own Metal1 stub and Via1 up to the stage bus at y = 7. Because the
fingers share their drain strip, OUT carries about half the drain junction of thirty single-finger
units of the same width.

Magic extracts each finger as a device of its own and gives it half of the shared strip, so the
extracted netlist holds 30 devices of w = 50 um (1500 um in all). The figures below are from
``signoff extract signoff/wesel_core.toml wesel_buffer``. The totals equal what the kit's model
computes for the schematic's w = 100 um, ng = 2 and m = 15 when no areas are given.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - junction
     - area (um2)
     - perimeter (um)
   * - drain (out), each finger
     - 9.5
     - 50.38
   * - source (vssa), each finger
     - 17
     - 100.68
   * - drain, whole driver
     - 285
     - 1511.4
   * - source, whole driver
     - 510
     - 3020.4
   * - drain of 30 single-finger units, for comparison
     - 510
     - 3020.4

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
       the bias cell's own well tie. M11, which copies the same current for the rest level, stands
       outside the ring and the end dummies, so the matched row is as before.
   * - Cc and Rz
     - Rz sits between the driver and Cc. Its upper head lies on the driver's lower out bus, its
       lower head goes to the bottom plate of Cc (Metal5, net zero), and the top plate (TopMetal1,
       net stage) drops through a TopVia1 to Via2 stack onto the stage bus that also feeds the
       driver gates.

The pair is crossed on Metal3 by three trunks, out (x = 85), mirror (x = 90.5) and stage (x = 95).
Each runs in the 2.3 um gap between two units and over the full height of both rows, so no Metal3
lies over a gate of the pair. The lower row is the upper row with A and B exchanged, so on each side
of every trunk one A unit and one B unit face it over the same length. Each Metal2 bus spans the
same x range in both rows, so it crosses the same units in each, which are A in one row and B in the
other. Measured on wesel_core.gds, Metal3 covers no gate area of either device, and Metal2 covers
34.32 um2 of the gates of each.

The guard ring of the pair is its n-tap ring on VDDA and that of the mirror a p-tap ring on VSSA.
With ten units a row the middle of the pair lay 28 um from the ring, and the kit's deck failed LU.a
(P+ Activ in an n-well within 20 um of an n-tie) there, so a tap column runs down the pair's axis of
symmetry.
The driver's p-tap columns keep every point of its N+ Activ within 9.5 um of a tie, against the
20 um of LU.b. Every point of the N+ Activ of M9 and M10 lies within 6.3 um of the left side of the
driver ring, and M11's P+ Activ lies 2.6 um from the source row's n-tap ring (LU.a).

Two of the kit's rules set the pitches. Separate ThickGateOx regions closer than 0.86 um fail TGO.e,
so the NMOS units stand 3.68 um (driver) and 6.4 um (mirror) apart. The rings and tap columns use
thin-oxide taps, which carry no ThickGateOx and need only 0.27 um to it (TGO.b).

Shared nets
-----------

Every net that the two cells share is joined in metal where they meet. Both cells tap the substrate,
so Magic merges their VSSA pieces through it and LVS matches even where the metal is missing.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - net
     - join in wesel_core
   * - vdda
     - the bias cell's well tie (Metal1) overlaps the top side of the source row's ring
   * - vb1
     - the bias cell's Metal2 from M1's gate lands on the buffer's vb1 bus at y = 203.5
   * - vb2
     - the buffer's Metal3 from its vb2 bus ends on a Metal2 pad over the bias cell's vb2 strip at
       (72.5, 220)
   * - vssa
     - the buffer's Metal3 up the left edge ends on a Via2 and Via1 stack over the bias cell's vssa
       tab at (64.3, 230.5)

The vdda and vb1 joins are drawn in wesel_bias, the vb2 and vssa joins in wesel_buffer. Where the
cells meet, metal of one overlaps metal of the other and no two contact or via grids overlap, so
each cell is DRC- and LVS-clean alone and in wesel_core. ``python3 -m wesel.connectivity`` reports
each port of each cell and of wesel_core as one metal net.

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
     - 155.1
     - 278.13
     - 43138
   * - wesel_core
     - 155.1
     - 287.76
     - 44632

Build
-----

``make layout`` runs layout/wesel_core.tcl in Magic with the kit's start-up file and writes
build/gds/wesel_bias.gds and build/gds/wesel_buffer.gds. Magic writes rppd without EXTBlock, so
layout/finish_gds.py then adds EXTBlock over the pSD of each resistor body and assembles
build/gds/wesel_core.gds from the two files. The GDS files are never committed.

Runs
----

All runs below were made on 2026-12-26 on the layout of this commit, with the pair at eight units a
side, the driver at fifteen two-finger units, Cc at 2.9 pF and Rz of w = 2 um and l = 17 um. The
figures come from the extracted netlists (capacitance only) unless the table says schematic.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - command
     - result
   * - ``make layout``
     - three GDS files, EXTBlock on 2 resistor bodies
   * - ``make rules``
     - lub_violations = 0 and wide_space_violations = 0 for wesel_bias, wesel_buffer and wesel_core
   * - ``python3 -m wesel.connectivity build/gds/wesel_bias.gds build/gds/wesel_buffer.gds
       build/gds/wesel_core.gds``
     - split_nets = 0 (4 ports in wesel_bias, 8 in wesel_buffer and in wesel_core)
   * - the kit's KLayout deck (front end, back end and the maximal deck) on wesel_core.gds, flat
     - 0 errors
   * - ``signoff run signoff/wesel_core.toml -j 3``
     - drc 0 errors and lvs match on both cells (14 devices of wesel_buffer), every row met at
       every corner, pair_well_on_tail and rz_left_out caught, SIGNOFF PASS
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
     - 44.6
     - 43.3
     - 45.5
   * - rejection at 1 MHz (dB), extracted
     - 24.5
     - 23.2
     - 25.4
   * - phase margin, worst of codes 3, 128 and 252 (deg), extracted
     - 69.6
     - 68.8
     - 66.7
   * - phase margin (deg), schematic
     - 68.0
     - 68.0
     - 64.8
   * - phase margin (deg), schematic with pre_layout = 0
     - 71.3
     - 70.9
     - 68.0
   * - start-up: time from the end of the VDDA ramp (us), extracted
     - 0.013
     - 0.015
     - 0.007

The phase margin of the extracted core is 0.8 deg to 1.9 deg above the schematic's. Sign-off gives
every extracted MOS device pre_layout = 0, and with it the kit's models drop their own estimate of
gate fringe capacitance and take 10 nm off the gate overlap. The schematic with pre_layout = 0 added
to every MOS device (the third phase-margin line) gains 2.9 deg to 3.3 deg, and the extracted wiring
takes 1.4 deg to 2.1 deg of that back. The drawn junctions are not the cause, because the driver's
extracted areas and perimeters equal the model's own for the schematic's size (see Driver). In the
netlist that sign-off extracted, the wiring adds 224 fF to stage, 168 fF to out, 91 fF to mirror,
105 fF to tail, 51 fF to vb2 and 20 fF to rest.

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
     - 77.8
     - 61.7
   * - start-up from the end of the ramp (us)
     - 0.007
     - 0.007

The rows pm and startup are the project's own. The core benches drive the cells from a 0.6 V source
behind an rppd of w = 3 um and l = 104 um (about 9 kohm, the ladder's output resistance) with 5 pF
on OUT, hold lift at VSSA, and instantiate nothing else of the macro. No mismatch was simulated on
the core, and the density and antenna rules were not run.

Planted faults
--------------

tests/faults/pair_well_on_tail.patch ties the pair's ring to the two tail buses and removes its
link to the VDDA rail, so the n-well of the pair and its dummies sits on tail. Sign-off's fault
check rebuilds the layout with ``make layout`` and lvs of wesel_buffer fails on the pair's body
terminals.

tests/faults/rz_left_out.patch leaves Rz out of both the schematic and the layout script, with a
wire in its place, so LVS still matches and Cc runs straight from the driver's gate to OUT. The
fault check rebuilds both cells with ``make netlists layout``, and stab read 47.1 deg at tt,
51.8 deg at slow_cold and 43.6 deg at fast_hot, so the row pm failed as intended.

tests/faults/rest_switch_left_out.patch leaves the rest switch M9 out of both the schematic and the
layout script. The switch's drain and gate metal goes with it, while its source stub on the rest bus
and the lift bus with its pin stay. In a patched copy ``make netlists layout`` built both cells, DRC
found no errors and LVS matched, with lift a port that has nothing on it. The core benches hold
lift at VSSA, so wesel_core's sign-off cannot see this fault. The macro's sign-off
(signoff/wesel.toml) carries it and expects the row settle_code0 to fail.
