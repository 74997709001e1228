Via stack without its Metal2
============================

The first cut of the vssa join stacked a Via2 on a Via1 over a Metal1 pad at (64.3, 230.5) and drew
no Metal2 of its own there. Magic wrote only the 0.26 um Metal2 square that the via type carries,
and the deck reported M2.c1 (Metal2 endcap enclosure of Via1), V2.c1 (Metal2 endcap enclosure of
Via2) and M2.d (Metal2 area at least 0.144 um2) in wesel_buffer.

Fix: the stack has a Metal2 pad of 1 um by 1 um, the same as its Metal1 pad.
