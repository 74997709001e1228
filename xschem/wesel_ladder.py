#!/usr/bin/env python3
"""Type out xschem/wesel_ladder.sch and .sym (a regular R-2R array)."""
import sys
from pathlib import Path

UNIT_W = "3u"
UNIT_L = "103u"
HIGH_W, HIGH_NG = "400u", 40
LOW_W, LOW_NG = "240u", 24
SWITCH_L = "0.45u"

PORTS = ([f"d{k}" for k in range(7, -1, -1)] + [f"db{k}" for k in range(7, -1, -1)]
         + ["vrefh", "vrefl", "lad", "vdda", "vssa"])
PIN_KIND = {"lad": "opin", "vrefh": "iopin", "vrefl": "iopin", "vdda": "iopin", "vssa": "iopin"}

lines = []
label_count = 0


def text(body, x, y, size=0.3, layer=None):
    attrs = f"layer={layer}" if layer is not None else ""
    lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{{attrs}}}")


def wire(x1, y1, x2, y2, net=""):
    lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}" if net else f"N {x1} {y1} {x2} {y2} {{}}")


def label(x, y, net, rot=0):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} 0 {{name=l{label_count} sig_type=std_logic lab={net}}}")


def unit(name, x, y, top, bottom, rot=0):
    # vertical rppd, P at (x, y-30), M at (x, y+30)
    lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}\nw={UNIT_W}\nl={UNIT_L}\n"
                 f"model=rppd\nbody=vssa\nspiceprefix=X\nb=0\nm=1\n}}")
    if top:
        wire(x, y - 30, x, y - 50, top)
        label(x, y - 50, top, 3)
    if bottom:
        wire(x, y + 30, x, y + 50, bottom)
        label(x, y + 50, bottom, 1)


def nmos(name, x, y, w, ng, gate, source):
    # D (x+20, y-30), G (x-20, y), S (x+20, y+30), B (x+20, y)
    lines.append(f"C {{sg13g2_pr/sg13_hv_nmos.sym}} {x} {y} 0 0 {{name={name}\nl={SWITCH_L}\nw={w}\nng={ng}\n"
                 f"m=1\nmodel=sg13_hv_nmos\nspiceprefix=X\n}}")
    wire(x - 20, y, x - 40, y, gate)
    label(x - 40, y, gate)
    wire(x + 20, y + 30, x + 20, y + 60, source)
    label(x + 20, y + 60, source, 1)
    wire(x + 20, y, x + 40, y, "vssa")
    label(x + 40, y, "vssa", 2)


def leg(index, x, node, high_gate, low_gate, suffix):
    unit(f"R{suffix}a", x, -240, node, None)
    unit(f"R{suffix}b", x, -140, None, None)
    wire(x, -210, x, -170)
    wire(x, -110, x, -40)
    wire(x - 60, -40, x + 100, -40)
    label(x, -170, f"mid{suffix}")
    label(x, -40, f"leg{suffix}")
    nmos(f"M{suffix}h", x - 80, -10, HIGH_W, HIGH_NG, high_gate, "vrefh")
    nmos(f"M{suffix}l", x + 80, -10, LOW_W, LOW_NG, low_gate, "vrefl")


def schematic():
    lines.append("v {xschem version=3.4.7 file_version=1.2}")
    for tag in "GKVSE":
        lines.append(f"{tag} {{}}")

    # ports, in subcircuit order
    for i, port in enumerate(PORTS):
        kind = PIN_KIND.get(port, "ipin")
        lines.append(f"C {{{kind}.sym}} -400 {-600 + 30 * i} 0 0 {{name=p{i + 1} lab={port}}}")

    # bit legs, terminating leg on the left at node n0
    pitch = 320
    x0 = 0
    leg(-1, x0, "n0", "vssa", "vdda", "t")
    for bit in range(8):
        node = "lad" if bit == 7 else f"n{bit}"
        leg(bit, x0 + pitch * (bit + 1), node, f"d{bit}", f"db{bit}", str(bit))

    # series arms between the bit nodes, two dummies at each end as in the drawn row
    arm_y = -460
    unit("Rdum1", x0, arm_y, "vssa", "vssa")
    for k in range(7):
        upper = "lad" if k == 6 else f"n{k + 1}"
        unit(f"Ra{k}", x0 + pitch * (k + 1), arm_y, upper, f"n{k}")
    unit("Rdum2", x0 + pitch * 8, arm_y, "vssa", "vssa")
    # the outer pair last, so that every earlier unit keeps its place in the netlist and its
    # mismatch draw
    unit("Rdum3", x0 - 160, arm_y, "vssa", "vssa")
    unit("Rdum4", x0 + pitch * 8 + 160, arm_y, "vssa", "vssa")

    # sizing notes
    text("typed out by wesel_ladder.py beside this file", x0 - 40, -720, 0.25)
    text("unit R is 8.9k at typ. l 103u rather than 104u keeps it\n"
         "under 10k at wcs and 105 C. 2R is two units in series.", x0 - 40, -640)
    text("dummies, both ends to vssa", x0 + pitch * 8 + 220, -470, 0.25)
    text("terminating leg: vrefl switch held on,\nso every 2R leg sees the same switch", x0 - 280, -200, 0.25)
    text("vrefh switches 400u: under 10 ohm at ss -20 C 3.0 V\n"
         "(0.75 V overdrive) and at ff 105 C 3.0 V, 0.9 pF gate", x0 - 280, 100, 0.25)
    text("vrefl switches 240u: under 10 ohm at ff 105 C,\n"
         "within 1.1 ohm of the vrefh switch, 0.6 pF gate", x0 + 260, 100, 0.25)
    text("l 0.45u is the hv minimum", x0 + 800, 100, 0.25)


def symbol():
    sym = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}"]
    left = PORTS[:16]
    height = 20 * len(left) + 20
    top = -height // 2
    sym.append(f"L 4 -80 {top} 80 {top} {{}}")
    sym.append(f"L 4 -80 {-top} 80 {-top} {{}}")
    sym.append(f"L 4 -80 {top} -80 {-top} {{}}")
    sym.append(f"L 4 80 {top} 80 {-top} {{}}")
    shapes = []
    for i, port in enumerate(left):
        y = top + 20 + 20 * i
        shapes.append((port, -100, y, "in", f"L 4 -100 {y} -80 {y} {{}}",
                       f"T {{{port}}} -75 {y - 6} 0 0 0.2 0.2 {{}}"))
    shapes.append(("vrefh", -40, top - 20, "inout", f"L 4 -40 {top - 20} -40 {top} {{}}",
                   f"T {{vrefh}} -35 {top + 5} 0 0 0.2 0.2 {{}}"))
    shapes.append(("vrefl", -40, -top + 20, "inout", f"L 4 -40 {-top} -40 {-top + 20} {{}}",
                   f"T {{vrefl}} -35 {-top - 20} 0 0 0.2 0.2 {{}}"))
    shapes.append(("lad", 100, 0, "out", "L 4 80 0 100 0 {}", "T {lad} 75 -6 0 1 0.2 0.2 {}"))
    shapes.append(("vdda", 40, top - 20, "inout", f"L 4 40 {top - 20} 40 {top} {{}}",
                   f"T {{vdda}} 35 {top + 5} 0 1 0.2 0.2 {{}}"))
    shapes.append(("vssa", 40, -top + 20, "inout", f"L 4 40 {-top} 40 {-top + 20} {{}}",
                   f"T {{vssa}} 35 {-top - 20} 0 1 0.2 0.2 {{}}"))
    order = {p: i for i, p in enumerate(PORTS)}
    shapes.sort(key=lambda s: order[s[0]])
    for port, x, y, direction, line, label_text in shapes:
        sym.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
    for shape in shapes:
        sym.append(shape[4])
        sym.append(shape[5])
    sym.append(f"T {{@symname}} -40 {-top + 25} 0 0 0.25 0.25 {{}}")
    sym.append(f"T {{@name}} -40 {top - 40} 0 0 0.25 0.25 {{}}")
    return "\n".join(sym) + "\n"


schematic()
out = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
(out / "wesel_ladder.sch").write_text("\n".join(lines) + "\n")
(out / "wesel_ladder.sym").write_text(symbol())
