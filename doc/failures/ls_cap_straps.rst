TopMetal1 straps of the skew capacitors
=======================================

The top-plate straps of C1 and C2 first ran straight from their TopVia1 landings beside the latch
into the TopMetal1 of each capacitor and crossed the MIM edge 0.75 um inside the plate. The part of
each strap outside the MIM was then only 1.25 um wide, and the kit's deck reported TM1.a (TopMetal1
width, 1.64 um) 4 times in the same run as the note "Shifter drain vias without Metal2 pads".

Fix: each strap turns along its capacitor 0.6 um clear of the MIM edge (MIM.e) and enters the plate
1.65 um wide, so no TopMetal1 outside the MIM is narrower than 1.64 um.
