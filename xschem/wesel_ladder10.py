#!/usr/bin/env python3
"""Type out xschem/wesel_ladder10.sch and .sym (seven thermometer legs and a 7-bit R-2R section)."""
import sys
from pathlib import Path

from ladder_drawing import Sheet, symbol


UNIT_W = "4.24u"
UNIT_L = "145.5u"
HIGH_W, HIGH_NG = "400u", 40
LOW_W, LOW_NG = "240u", 24
SWITCH_L = "0.45u"

LINES = [f"t{k}" for k in range(6, -1, -1)] + [f"tb{k}" for k in range(6, -1, -1)]
BITS = [f"d{k}" for k in range(6, -1, -1)] + [f"db{k}" for k in range(6, -1, -1)]
PORTS = LINES + BITS + ["vrefh", "vrefl", "lad", "vdda", "vssa"]
PIN_KIND = {"lad": "opin", "vrefh": "iopin", "vrefl": "iopin", "vdda": "iopin", "vssa": "iopin"}

PITCH = 320
SECTION_Y = 800

sheet = Sheet(UNIT_W, UNIT_L, (HIGH_W, HIGH_NG), (LOW_W, LOW_NG), SWITCH_L)


def schematic():
    sheet.lines.append("v {xschem version=3.4.7 file_version=1.2}")
    for tag in "GKVSE":
        sheet.lines.append(f"{tag} {{}}")

    # ports, in subcircuit order
    for i, port in enumerate(PORTS):
        kind = PIN_KIND.get(port, "ipin")
        sheet.lines.append(f"C {{{kind}.sym}} -800 {-1400 + 30 * i} 0 0 {{name=p{i + 1} lab={port}}}")

    # thermometer legs, t0 on the left, straight onto lad
    for position in range(7):
        sheet.leg(PITCH * position, -240, "lad", f"t{position}", f"tb{position}", f"t{position}")

    # two dummies at each end of the thermometer row
    sheet.unit("Rdum1", -160, -240, "vssa", "vssa")
    sheet.unit("Rdum2", -320, -240, "vssa", "vssa")
    sheet.unit("Rdum3", PITCH * 6 + 160, -240, "vssa", "vssa")
    sheet.unit("Rdum4", PITCH * 6 + 320, -240, "vssa", "vssa")

    # 7-bit section, centred under t3, terminating leg on the left at node n0
    x0 = PITCH * 3 - PITCH * 7 // 2
    sheet.leg(x0, SECTION_Y - 240, "n0", "vssa", "vdda", "term")
    for bit in range(7):
        sheet.leg(x0 + PITCH * (bit + 1), SECTION_Y - 240, f"n{bit}", f"d{bit}", f"db{bit}", str(bit))

    # series arms, the last one joining n6 to lad, with two dummies at each end as in the 8-bit ladder
    arm_y = SECTION_Y - 460
    sheet.unit("Rdum5", x0, arm_y, "vssa", "vssa")
    for k in range(7):
        upper = "lad" if k == 6 else f"n{k + 1}"
        sheet.unit(f"Ra{k}", x0 + PITCH * (k + 1), arm_y, upper, f"n{k}")
    sheet.unit("Rdum6", x0 + PITCH * 8, arm_y, "vssa", "vssa")
    sheet.unit("Rdum7", x0 - 160, arm_y, "vssa", "vssa")
    sheet.unit("Rdum8", x0 + PITCH * 8 + 160, arm_y, "vssa", "vssa")

    # sizing and placement notes
    sheet.text("typed out by wesel_ladder10.py beside this file", -360, -900, 0.25)
    sheet.text("unit R is 8.9k at typ, within 0.02% of the 3u x 103u unit of wesel_ladder,\n"
         "and under 10k at wcs and 105 C like it. w 4.24u l 145.5u doubles the area,\n"
         "which brings a 2R leg to 0.044% and a thermometer step to about 0.06 LSB\n"
         "one sigma. 2R is two units in series.", -360, -820)
    sheet.text("thermometer legs on lad, turned on in the order t3 t4 t2 t5 t1 t6 t0,\n"
         "which alternates about t3 at the centre of the row", -360, -560, 0.25)
    sheet.text("dummies, both ends to vssa", PITCH * 6 + 380, -250, 0.25)
    sheet.text("the 7-bit section joins lad through Ra6 and sits centred under t3, so its\n"
         "2R branch shares the legs' centroid. A linear gradient along the row then\n"
         "leaves at most the error of t0 or t6 (three pitches) at any code. Joined at\n"
         "an end of the row, the section would tilt every segment and a carry would\n"
         "step by up to seven pitches.", x0 - 200, SECTION_Y - 760, 0.25)
    sheet.text("dummies, both ends to vssa", x0 + PITCH * 8 + 220, arm_y - 10, 0.25)
    sheet.text("terminating leg: vrefl switch held on,\nso every 2R leg sees the same switch", x0 - 440,
         SECTION_Y - 200, 0.25)
    sheet.text("switches as in wesel_ladder. vrefh 400u: under 10 ohm at ss -20 C 3.0 V\n"
         "(0.75 V overdrive) and at ff 105 C 3.0 V. vrefl 240u: under 10 ohm at ff 105 C.\n"
         "At a thermometer carry r costs (256/3) r/2R, 0.046 LSB at 10 ohm.\n"
         "l 0.45u is the hv minimum", x0 - 200, SECTION_Y + 100, 0.25)


schematic()
out = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
(out / "wesel_ladder10.sch").write_text("\n".join(sheet.lines) + "\n")
(out / "wesel_ladder10.sym").write_text(symbol(PORTS, LINES + BITS))
