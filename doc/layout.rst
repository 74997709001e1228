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
     - M4 and M5 (2 units each) and 2 dummies, 6.4 um pitch, p-tap ring on VSSA, each side's
       sources on a Metal2 bus of its own (y = 39.3 and 36.9) to its degeneration resistor
     - 46.5 to 89.1
     - 25.9 to 45.1
   * - level shift
     - R2, upright beside the mirror
     - 39.3 to 40.7
     - 14.4 to 73.7
   * - degeneration
     - R3 (M4's sources) at x = 35 and R4 (M5's sources) at x = 31, upright side by side in the same
       orientation, each top end on its source bus and each bottom end down to the driver ring
     - 29.8 to 36.2
     - 12.0 to 39.7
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
   * - degeneration (R3, R4)
     - Side by side, 4 um apart, the same length and orientation, each on a source bus of its own.
       They have no dummies of their own. Their random mismatch is part of the offset that lin's
       samples measure.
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

Ladder
------

The ladder is one cell, wesel_ladder, drawn by layout/wesel_ladder.tcl. Its 29 rppd units (w = 3 um,
l = 103 um) stand in one row at a 5 um pitch, all in the same orientation, with two dummies tied to
the p-tap ring at each end. Coordinates are from the centre of the row.

.. image:: wesel_ladder_layout.png
   :width: 35%

The figure is build/gds/wesel_ladder.gds drawn by ``python3 layout/plot_layout.py
build/gds/wesel_ladder.gds doc/wesel_ladder_layout.png 420 800`` (2026-12-26).

.. list-table::
   :header-rows: 1
   :widths: 20 44 18 18

   * - area
     - contents
     - x (um)
     - y (um)
   * - resistor row
     - 25 units and 4 dummies, slots -14 to 14, in a p-tap ring
     - -73.1 to 73.1
     - -53.6 to 53.6
   * - upper tracks
     - Metal3: midt, mid0, mid2, mid4, mid6, n1, n3, n5, lad (lad runs on to the pin at x = 73)
     - -61 to 73
     - 54.4 to 84.3
   * - lower tracks
     - Metal3: mid1, mid3, mid5, n0, n2, n4, n6, mid7
     - -61 to 61
     - -74.8 to -54.4
   * - upper switch row
     - legs 1, 5, 7 and 3, column centres at -52.5, -32.5, 2.5 and 37.5
     - -59.5 to 44.5
     - 85.9 to 147.5
   * - lower switch row
     - legs 0, 4, 6, 2 and the terminating leg, column centres at -57.5, -37.5, 22.5, 42.5, 57.5
     - -64.5 to 64.5
     - -147.5 to -85.9
   * - reference buses
     - Metal3, 8 um wide, VREFH at y = +-104.5 and VREFL at y = +-133.9, joined between the rows by
       Metal4 straps (VREFH on the left, VREFL on the right)
     - -78 to 78
     - -133.9 to 133.9

Each switch column holds the 40-finger VREFH switch next to the tracks and the 24-finger VREFL
switch beyond it, both turned 90 degrees, in one p-tap ring. Every point of their N+ Activ lies
within about 7 um of a tie (LU.b).

The two units of every 2R leg stand mirror-symmetric about the centre, the MSB leg at slots +-1. The
series units take the slots nearest the centre that the legs leave: Ra6 at the centre, and the pairs
(Ra5, Ra4), (Ra2, Ra3) and (Ra0, Ra1) at +-2, +-3 and +-4 with opposite signs. A nodal solve with a
linear gradient of 1% per 100 um across the row gave 0.022 LSB of DNL in this order, against 0.156
LSB for the units placed in chain order.

Nets alternate between the upper and the lower edge of the row, so every unit reaches both its nets
from its own two heads and no metal crosses a unit body. Each leg unit drops straight onto its own
switch drain bus on 2 um Metal2, and both switch rows stand at the same distance from the units, so
the nine leg wires have the same length. The track that joins the two units of a leg is sized so
that, with its two stubs, it is 40 squares long in every leg (about 3.5 ohm at 88 mohm a square).
The node side is not equalised: 1.7 ohm to 2.8 ohm for legs 7 to 0 and 4.2 ohm for the terminating
leg. These resistances are figures from the geometry, because the sign-off extracts capacitance
only.

The d and db pins are on Metal2 at the upper and lower edges, vdda at the lower edge, lad on Metal3
at (72.5, 83.3), vrefh and vrefl on the Metal4 straps and vssa on the ring's left side. Because the
shifter row stands above the ladder, the lower row's gate lines (legs 6, 4, 2 and 0) and vdda will
need to run round the ladder when the macro is assembled, or the ladder flipped.

Level shifter
-------------

The level shifter is one cell, wesel_ls, 21.8 um by 19.4 um, drawn by layout/wesel_ls.tcl and
placed thirteen times in the macro (the eight bits, the four test enables and the lift).
Coordinates are from the cell's lower left corner.

.. image:: wesel_ls_layout.png
   :width: 40%

The figure is build/gds/wesel_ls.gds drawn by ``python3 layout/plot_layout.py
build/gds/wesel_ls.gds doc/wesel_ls_layout.png 700 630`` (2026-12-26).

.. list-table::
   :header-rows: 1
   :widths: 20 44 18 18

   * - area
     - contents
     - x (um)
     - y (um)
   * - rails
     - Metal1 across the whole width: VSSD (0 to 0.6), VSSA over a p-tap strip (0.9 to 1.7), VDDA
       over an n-tap strip (17.7 to 18.5), VDDD (18.8 to 19.4)
     - 0 to 21.8
     - 0 to 19.4
   * - VDDD island
     - M2 at (2.1, 2.75) with a p-tap, under DigiSub, and M1 at (2.1, 16.4) in an n-well of its own
       on VDDD with an n-tap
     - 0.3 to 3.9
     - 0 to 8.8, 15.6 to 17.4
   * - NMOS row
     - M14, M12, M6, M5, M8 and M10 at x = 5.8, 8.95, 11.27, 13.73, 16.05 and 19.2
     - 4.9 to 21.0
     - 2.4 to 8.4
   * - PMOS row
     - M13, M11, M4, M3, M7 and M9 at x = 6.46, 8.51, 10.91, 14.09, 16.50 and 18.54, in one n-well
       on VDDA
     - 4.86 to 20.14
     - 11.3 to 18.8
   * - channel
     - Metal2 tracks: in (9.2), inb (9.8), midb and x (10.4), xb and mid (11.0)
     - 4.9 to 21.0
     - 9.2 to 11.0
   * - capacitors
     - C2 centred at (12.5, 15.3) and C1 at (12.5, 4.1), each over the row whose rail its bottom
       plate joins
     - 9.0 to 16.0
     - 1.25 to 18.5

Without DigiSub over the island, Magic joins VSSD to VSSA through the substrate, and LVS fails on
the two ports. DigiSub puts M2's body on vssd in the extracted netlist. The island's n-well stands
1.96 um from the thick-oxide n-well (NW.b1 needs 1.8 um), and the margins at the cell's edges (0.6 um
for the thin-oxide well, 1.66 um for the thick-oxide well) keep that spacing when shifters abut.
Neighbouring thick-oxide devices are 0.5 um apart, so each row's ThickGateOx is one region (TGO.e).

The latch is drawn alike on both sides: M3 and M4, and M5 and M6, are mirror images about x = 12.5,
with their drain risers 1.23 um either side. M3 and M4 share the top of their Activ at the rail, so
M4's extra 0.5 um of width stands toward the channel. The top-plate landings of C1 and C2 are mirror
images 2.4 um either side of the axis. out and outb are labelled on their Metal3 risers (x = 19.2
and 5.8), in on Metal2 at the left edge and the supplies on their rails at the left end.

Test mux
--------

The test mux is one cell, wesel_testmux, 76.5 um by 420.6 um, drawn by layout/wesel_testmux.tcl.
The length of the isolation resistor is the script's first setting: 15 um gives 1.97 kohm (Wesel)
and 7.5 um gives 1.00 kohm (Wesel10) at typical.

.. image:: wesel_testmux_layout.png
   :width: 20%

The figure is build/gds/wesel_testmux.gds drawn by ``python3 layout/plot_layout.py
build/gds/wesel_testmux.gds doc/wesel_testmux_layout.png 240 1300`` (2026-12-26).

.. list-table::
   :header-rows: 1
   :widths: 20 44 18 18

   * - area
     - contents
     - x (um)
     - y (um)
   * - switch row
     - four 17 um slices (pre1, pre2, buf, lad), the NMOS at x + 3 and the PMOS at x + 8.5 in its
       own n-well with an n-tap column; every gate head ends at y = 0
     - -4 to 68.6
     - -19.6 to 1.6
   * - buses
     - Metal2: mid of each slice (-14), atest (-15.5), vdda (-17), vssa (-19.3) over a p-tap strip,
       with p-tap columns at x = 0, 17, 34, 51 and 68
     - -4 to 68.6
     - -19.6 to -13.7
   * - gate capacitors
     - two 14 um MIM a filtered slice, the NMOS gate's to VSSA at y = 14 and the PMOS gate's to VDDA
       at y = 34
     - 15.2 to 64.4
     - 4 to 41.6
   * - resistors
     - every resistor standing on y = 45: rhigh (pre2) and rppd (buf, lad) over their gate lines,
       Rpre2 and Riso on the mid lines, Rpre1a and Rpre1b at x = 1 and 5.5
     - 0.5 to 60
     - 45 to 384.2
   * - Cpre1
     - 26 um MIM over the joined tops of Rpre1a and Rpre1b
     - -7.85 to 19.35
     - 372.6 to 399.8

Every resistor is one straight stripe of the schematic's length, because Magic's folded resistor
extracted as a shorted device of the wrong size (design failure note "Bent resistors from the snake
generator"). That makes the cell tall and leaves space above y = 90 on the right. Every resistor stands on
the OUT side of its gate: its lower head joins its slice's mid bus, and the switches hang on the
atest bus. The gate lines run in Metal2 under their own MIM capacitors. Top plates come down through
TopMetal1 straps and Via2 to TopVia1 stacks, and bottom plates through Metal5 tabs and Via1 to Via4
stacks onto the tap columns, so every supply is joined in metal. out is a Metal3 bus at y = 44, the
enables are on Metal2 at the top edge, out, atest, vdda and vssa at the left edge and lad at the
right edge. Every NMOS lies within 2.5 um of a p-tap and every PMOS within 3 um of an n-tap.
