Pair well ties out of reach
===========================

The first cut put the right side of the pair's n-tap ring beyond the two trunks of mirror and
stage, 9.2 um from the last dummy. Two points of P+ Activ in the middle of the array (x = 72.8 um)
were then 20.2 um from the nearest tie, and the deck reported LU.a (P+ Activ in NWell at most
20 um from an nSD-NWell tie).

Fix: the right side of the ring is 4.2 um from the last dummy (the left side 3.6 um), and the two
trunks run outside the well. The farthest P+ of the pair is now about 17 um from a tie.
