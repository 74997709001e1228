Ladder unit lost to the generator's box
=======================================

The first cut of layout/wesel_ladder.tcl made the rppd unit cell on its first use, inside the
placement loop. The kit's generator leaves Magic's box in the new cell, and Magic then refuses a
``getcell`` into the edit cell ("The box is in cell rppd_..., not in the edit cell"), so the dummy
at slot -14 was never placed. ``make build/gds/wesel_ladder.gds`` reported EXTBlock on 28 resistor bodies for 29
units. Sign-off's LVS drops shorted dummies, so it cannot see a missing one.

Fix: after making a unit cell the script loads wesel_ladder again and resets the box. The same
build then reported 29 resistor bodies, and LVS matched 47 devices.
