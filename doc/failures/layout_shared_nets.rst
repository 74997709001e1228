Bias cell joined through the substrate
======================================

wesel_core passed DRC and LVS while the bias cell's VSSA and vb2 had no metal path to the buffer's.
Both cells tie VSSA to the substrate through their p-tap rings, so Magic merged the two VSSA pieces
through it and LVS matched, while the bias branch returned its current only through the substrate.
vb2 was joined only in the macro netlist. ``python3 -m wesel.connectivity`` on the three GDS files
reported ``vb2 not joined in metal`` and ``vssa not joined in metal`` in wesel_core (split_nets = 2).

Fix: wesel_buffer draws a Metal3 trunk from its vb2 bus through gaps in the cascode and source rows
to a Metal2 pad over the bias cell's vb2 strip, and a Metal3 trunk from the driver's vssa bus up the
left edge to a Via2 and Via1 stack over the bias cell's vssa tab. The check then reports
split_nets = 0, and LVS still matches on both cells.
