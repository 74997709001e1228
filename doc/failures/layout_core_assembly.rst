Shared cells in wesel_core
==========================

Two faults came from putting both cells into one GDS.

Magic first wrote wesel_core.gds in the same session as the two cell files. In that file the rppd
cells held no pSD, and the step that adds EXTBlock over pSD around each resistor body found no
body to cover. The script now writes only wesel_bias.gds and wesel_buffer.gds, and
layout/finish_gds.py assembles wesel_core.gds from them with KLayout, after EXTBlock is added.

The bias cell's well tie first lay on the top side of the source row's n-tap ring. Both cells are
clean alone, but Magic's contact grid differs by 0.01 um between the two boxes, and the kit's
deck reported Cnt.b (Cont space) 42 times in wesel_core. The ring now stops 0.5 um short of the
slot on each side, and only the bias cell's Metal1 overlaps the ring, so that the two cells meet on
Metal1 alone.
