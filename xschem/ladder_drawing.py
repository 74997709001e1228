"""Units, switches, labels and symbols of the ladder generators, as xschem file lines."""


class Sheet:
    def __init__(self, unit_w, unit_l, high=("400u", 40), low=("240u", 24), switch_l="0.45u"):
        self.unit_w, self.unit_l = unit_w, unit_l
        self.high, self.low, self.switch_l = high, low, switch_l
        self.lines = []
        self.label_count = 0

    def text(self, body, x, y, size=0.3, layer=None):
        attrs = f"layer={layer}" if layer is not None else ""
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{{attrs}}}")

    def wire(self, x1, y1, x2, y2, net=""):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}" if net else f"N {x1} {y1} {x2} {y2} {{}}")

    def label(self, x, y, net, rot=0):
        self.label_count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} 0 "
                          f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def unit(self, name, x, y, top, bottom):
        # vertical rppd, P at (x, y-30), M at (x, y+30)
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}\nw={self.unit_w}\n"
                          f"l={self.unit_l}\nmodel=rppd\nbody=vssa\nspiceprefix=X\nb=0\nm=1\n}}")
        if top:
            self.wire(x, y - 30, x, y - 50, top)
            self.label(x, y - 50, top, 3)
        if bottom:
            self.wire(x, y + 30, x, y + 50, bottom)
            self.label(x, y + 50, bottom, 1)

    def nmos(self, name, x, y, w, ng, gate, source):
        # D (x+20, y-30), G (x-20, y), S (x+20, y+30), B (x+20, y)
        self.lines.append(f"C {{sg13g2_pr/sg13_hv_nmos.sym}} {x} {y} 0 0 {{name={name}\nl={self.switch_l}\n"
                          f"w={w}\nng={ng}\nm=1\nmodel=sg13_hv_nmos\nspiceprefix=X\n}}")
        self.wire(x - 20, y, x - 40, y, gate)
        self.label(x - 40, y, gate)
        self.wire(x + 20, y + 30, x + 20, y + 60, source)
        self.label(x + 20, y + 60, source, 1)
        self.wire(x + 20, y, x + 40, y, "vssa")
        self.label(x + 40, y, "vssa", 2)

    def leg(self, x, y, node, high_gate, low_gate, suffix):
        # 2R from node to a switch pair, y being the upper unit's centre
        self.unit(f"R{suffix}a", x, y, node, None)
        self.unit(f"R{suffix}b", x, y + 100, None, None)
        self.wire(x, y + 30, x, y + 70)
        self.wire(x, y + 130, x, y + 200)
        self.wire(x - 60, y + 200, x + 100, y + 200)
        self.label(x, y + 70, f"mid{suffix}")
        self.label(x, y + 200, f"leg{suffix}")
        self.nmos(f"M{suffix}h", x - 80, y + 230, *self.high, high_gate, "vrefh")
        self.nmos(f"M{suffix}l", x + 80, y + 230, *self.low, low_gate, "vrefl")


def symbol(ports, left):
    sym = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}"]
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
    order = {p: i for i, p in enumerate(ports)}
    shapes.sort(key=lambda s: order[s[0]])
    for port, x, y, direction, line, label_text in shapes:
        sym.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
    for shape in shapes:
        sym.append(shape[4])
        sym.append(shape[5])
    sym.append(f"T {{@symname}} -40 {-top + 25} 0 0 0.25 0.25 {{}}")
    sym.append(f"T {{@name}} -40 {top - 40} 0 0 0.25 0.25 {{}}")
    return "\n".join(sym) + "\n"
