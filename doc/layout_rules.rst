Layout rule scripts
===================

Two of the kit's layout rules are measured on the drawn cells by scripts of the project, in addition
to the kit's DRC deck, which sign-off runs on its own. Each script reads one GDS, flattens its top cell
(or the cell given with ``--cell``), prints every violation with its place in um and ends with one
figure line.

.. code-block:: sh

   python3 -m wesel.latchup build/gds/wesel_bias.gds
   python3 -m wesel.metal_spacing build/gds/wesel_buffer.gds

The layer numbers are those of the kit's KLayout layer map. A violation is counted where the space is
below the limit, the line is wider than its width and the run is longer than its run, so a layout
drawn exactly at a limit passes.

.. list-table::
   :header-rows: 1
   :widths: 12 22 46 20

   * - rule
     - layers
     - measured
     - limit
   * - LU.b
     - Activ 1/0, pSD 14/0, nSD.block 7/21, NWell 31/0, PWell.block 46/21
     - distance from every point of N+ Activ in PWell to the nearest substrate tie
     - at most 20 um
   * - M1.e
     - Metal1 8/0
     - space beside a line wider than 0.3 um, over a parallel run above 1 um
     - at least 0.22 um
   * - M2.e to M5.e
     - Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0
     - space beside a line wider than 0.39 um, over a parallel run above 1 um
     - at least 0.24 um
   * - M1.f to M5.f
     - Metal1 to Metal5
     - space beside a line wider than 10 um, over a parallel run above 10 um
     - at least 0.6 um
   * - TM2.bR
     - TopMetal2 134/0, IND 27/0
     - space beside a line wider than 5 um, over a parallel run above 50 um
     - at least 5 um

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - exit status
     - meaning
   * - 0
     - no violation (``lub_violations = 0`` or ``wide_space_violations = 0``)
   * - 1
     - at least one violation, each printed on a line of its own
   * - 2
     - no judgement: the file is missing or is not readable GDS, the top cell is missing or is one of
       several, or the layout lacks the layers that the rule needs

Latch-up (LU.b)
---------------

The layers are derived as in the kit's deck. N+ Activ is Activ that neither pSD nor nSD.block
covers. PWell is everything outside NWell and PWell.block, and a substrate tie is Activ under pSD in
PWell. Every tie is grown by a disk of 20 um radius, and every part of N+ Activ in PWell left outside
is reported by its bounding box. The disk is a 128-sided polygon inside the circle, so the reach is
short of 20 um by at most 8 nm between its corners, never long.

The kit's deck flags an N+ area only when no part of it comes within 20 um of a tie. This script
reads the rule as written, so a long N+ area with only one end near a tie passes the deck and fails
here. A layout without Activ is an error. A layout with Activ but no N+ Activ in PWell passes. The
script does not check that a tie is contacted or tied to ground (LVS does), and it does not treat the
edge of DigiSub as a break in PWell, as the deck does for its connectivity.

Wide-metal spacing
------------------

A line is wide where a square with the rule's width as its side fits inside it, which is how the deck
measures width (shrink by half the width, grow back). Every pair of facing edges closer than the
limit is found, between shapes and within one shape (a notch). The part of either edge that lies on
a wide line is projected onto the other edge, and the length of that shadow is the parallel run. A
pair that breaks both the 1 um and the 10 um rule of one metal is reported under each.

Every metal of the table that holds shapes is checked, and a metal without shapes is passed over. A
layout that holds none of them is an error. TopMetal2 under IND is not taken as a wide line, as in the
kit's rule. The script does not check TopMetal1, the minimum space and width, the rules for
45-degree lines, or the filler, slit and pin datatypes.
