#!/usr/bin/env python3
"""Type out xschem/wesel_ladder.sch and .sym (a regular R-2R array)."""
import sys
from pathlib import Path

from ladder_drawing import Sheet, symbol

UNIT_W = "3u"
UNIT_L = "103u"
HIGH_W, HIGH_NG = "400u", 40
LOW_W, LOW_NG = "240u", 24
SWITCH_L = "0.45u"

PORTS = ([f"d{k}" for k in range(7, -1, -1)] + [f"db{k}" for k in range(7, -1, -1)]
         + ["vrefh", "vrefl", "lad", "vdda", "vssa"])
PIN_KIND = {"lad": "opin", "vrefh": "iopin", "vrefl": "iopin", "vdda": "iopin", "vssa": "iopin"}

sheet = Sheet(UNIT_W, UNIT_L, (HIGH_W, HIGH_NG), (LOW_W, LOW_NG), SWITCH_L)


def schematic():
    sheet.lines.append("v {xschem version=3.4.7 file_version=1.2}")
    for tag in "GKVSE":
        sheet.lines.append(f"{tag} {{}}")

    # ports, in subcircuit order
    for i, port in enumerate(PORTS):
        kind = PIN_KIND.get(port, "ipin")
        sheet.lines.append(f"C {{{kind}.sym}} -400 {-600 + 30 * i} 0 0 {{name=p{i + 1} lab={port}}}")

    # bit legs, terminating leg on the left at node n0
    pitch = 320
    x0 = 0
    sheet.leg(x0, -240, "n0", "vssa", "vdda", "t")
    for bit in range(8):
        node = "lad" if bit == 7 else f"n{bit}"
        sheet.leg(x0 + pitch * (bit + 1), -240, node, f"d{bit}", f"db{bit}", str(bit))

    # series arms between the bit nodes, two dummies at each end as in the drawn row
    arm_y = -460
    sheet.unit("Rdum1", x0, arm_y, "vssa", "vssa")
    for k in range(7):
        upper = "lad" if k == 6 else f"n{k + 1}"
        sheet.unit(f"Ra{k}", x0 + pitch * (k + 1), arm_y, upper, f"n{k}")
    sheet.unit("Rdum2", x0 + pitch * 8, arm_y, "vssa", "vssa")
    # the outer pair last, so that every earlier unit keeps its place in the netlist and its
    # mismatch draw
    sheet.unit("Rdum3", x0 - 160, arm_y, "vssa", "vssa")
    sheet.unit("Rdum4", x0 + pitch * 8 + 160, arm_y, "vssa", "vssa")

    # sizing notes
    sheet.text("typed out by wesel_ladder.py beside this file", x0 - 40, -720, 0.25)
    sheet.text("unit R is 8.9k at typ. l 103u rather than 104u keeps it\n"
         "under 10k at wcs and 105 C. 2R is two units in series.", x0 - 40, -640)
    sheet.text("dummies, both ends to vssa", x0 + pitch * 8 + 220, -470, 0.25)
    sheet.text("terminating leg: vrefl switch held on,\nso every 2R leg sees the same switch", x0 - 280, -200, 0.25)
    sheet.text("vrefh switches 400u: under 10 ohm at ss -20 C 3.0 V\n"
         "(0.75 V overdrive) and at ff 105 C 3.0 V, 0.9 pF gate", x0 - 280, 100, 0.25)
    sheet.text("vrefl switches 240u: under 10 ohm at ff 105 C,\n"
         "within 1.1 ohm of the vrefh switch, 0.6 pF gate", x0 + 260, 100, 0.25)
    sheet.text("l 0.45u is the hv minimum", x0 + 800, 100, 0.25)


if __name__ == "__main__":
    schematic()
    out = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
    (out / "wesel_ladder.sch").write_text("\n".join(sheet.lines) + "\n")
    (out / "wesel_ladder.sym").write_text(symbol(PORTS, PORTS[:16]))
