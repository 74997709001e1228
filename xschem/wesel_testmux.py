#!/usr/bin/env python3
"""Type out wesel_testmux.sch beside this script, sizes below."""
import sys

ports = [
    ("out", "iopin"), ("lad", "iopin"), ("atest", "iopin"),
    ("en_pre1", "ipin"), ("en_pre1b", "ipin"), ("en_pre2", "ipin"),
    ("en_pre2b", "ipin"), ("en_buf", "ipin"), ("en_bufb", "ipin"),
    ("en_lad", "ipin"), ("en_ladb", "ipin"), ("vdda", "iopin"),
    ("vssa", "iopin"),
]

# name, source net, enable, middle net, nmos w, pmos w, l, resistors from the source down,
# capacitor at the tap between them or None, notes
paths = [
    ("pre1", "out", "en_pre1", "pre1_mid", "1u", "1u", "0.45u",
     [("Rpre1a", "0.5e-6", "80e-6", "3"), ("Rpre1b", "0.5e-6", "80e-6", "3")],
     ("Cpre1", "pre1_tap", "26e-6"),
     ["Rpre1a, Rpre1b: 330 k holds the first step to 4 uA at fast_hot",
      "rppd, not rhigh: 1.25x spread over the corners against",
      "about 2.2x, so one count serves slow_cold and one step",
      "size serves fast_hot",
      "Cpre1: 1 pF at the tap ramps the step current in over",
      "about 80 ns, slow enough for the buffer to follow",
      "Mpre1n: minimum switch, its 2.5 k is lost in Rpre1a and Rpre1b",
      "Mpre1p: same width as Mpre1n"]),
    ("pre2", "out", "en_pre2", "pre2_mid", "2u", "2u", "0.45u",
     [("Rpre2", "1e-6", "42e-6", "0")], None,
     ["Rpre2: 11 k, with the switch 13 k at slow_cold, so",
      "the 10 Mohm tester leaves ATEST only 1.6 mV low",
      "Mpre2n: 1.2 k at slow_cold, a tenth of the step",
      "Mpre2p: same width as Mpre2n"]),
    ("buf", "out", "en_buf", "buf_mid", "4u", "12u", "0.45u",
     [("Riso", "2e-6", "15e-6", "0")], None,
     ["Riso: 2 k keeps the tester's 50 pF off the loop",
      "Mbufn: 0.64 k at slow_cold, 1 k allowed",
      "Mbufp: three times Mbufn so that its overlap",
      "charge cancels the nmos edge"]),
    ("lad", "lad", "en_lad", None, "4u", "12u", "0.45u", [], None,
     ["Mladn: 0.64 k at slow_cold, 0.79 k at ff, 105 C,",
      "3.0 V, 0.3 nA off leakage at fast_hot",
      "Mladp: three times Mladn, lad is a 9 k node",
      "and takes the whole edge charge"]),
]

# gate filters: resistor model, w, l, bends, capacitor side, notes
PATH_FILTER = ("rppd", "0.5e-6", "190e-6", "0", "14e-6",
               ["100 k and 0.3 pF slow both gate edges to about 30 ns, so the nmos and pmos charge",
                "cancels instead of kicking {source} by millivolts when the gate turns"])
filters = {
    "pre2": ("rhigh", "0.5e-6", "112e-6", "2", "14e-6",
             ["1 M and 0.3 pF slow both gate edges to about 300 ns, so the 3 uA that the second step",
              "draws from out ramps in instead of stepping (a 0.4 LSB dip at slow_cold when unfiltered)",
              "rhigh: 1 M in a fifth of the rppd area, and its wider spread only moves the edge"]),
    "buf": PATH_FILTER,
    "lad": PATH_FILTER,
}


out = []
w = out.append
w("v {xschem version=3.4.6 file_version=1.2}")
w("G {}")
w("K {}")
w("V {}")
w("S {}")
w("E {}")

# pins, in subcircuit port order
for index, (name, kind) in enumerate(ports):
    y = -400 + 40 * index
    w(f"C {{{kind}.sym}} -400 {y} 0 0 {{name=p{index + 1} lab={name}}}")

def label(x, y, net, flip=0):
    w(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l_{label.count} lab={net}}}")
    label.count += 1
label.count = 1

def wire(x1, y1, x2, y2, net=""):
    w(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

for column, (tag, source, enable, middle, wn, wp, length, resistors, tap, notes) in enumerate(paths):
    x = -160 + 460 * column
    # nmos at x, pmos mirrored at x + 200, drains and sources joined
    w(f"C {{sg13g2_pr/sg13_hv_nmos.sym}} {x} 0 0 0 {{name=M{tag}n l={length} w={wn} ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}}")
    w(f"C {{sg13g2_pr/sg13_hv_pmos.sym}} {x + 200} 0 0 1 {{name=M{tag}p l={length} w={wp} ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}}")
    top = middle if resistors else source
    wire(x + 20, -30, x + 100, -30, top)
    wire(x + 100, -30, x + 180, -30, top)
    wire(x + 100, -30, x + 100, -80, top)
    if resistors:
        label(x + 100, -80, middle, 1)
        wire(x + 100, -80, x + 100, -120, middle)
        # resistors stacked above the switch, 100 apart, the first one at the top
        above = [source] + [tap[1]] * (len(resistors) - 1) if tap else [source]
        for index, (rname, rw, rl, bends) in enumerate(resistors):
            y = -150 - 100 * (len(resistors) - 1 - index)
            w(f"C {{sg13g2_pr/rppd.sym}} {x + 100} {y} 0 0 {{name={rname} w={rw} l={rl} model=rppd body=vssa spiceprefix=X b={bends} m=1}}")
            wire(x + 100, y - 30, x + 100, y - 70, above[index])
            label(x + 100, y - 70, above[index], 0 if index == 0 else 1)
        if tap:
            cname, net, side = tap
            w(f"C {{sg13g2_pr/cap_cmim.sym}} {x + 200} -220 0 0 {{name={cname} model=cap_cmim w={side} l={side} m=1 spiceprefix=X}}")
            label(x + 200, -250, net, 1)
            label(x + 200, -190, "vssa", 1)
    else:
        label(x + 100, -80, source)
    gate = f"{tag}_gate" if tag in filters else enable
    wire(x - 20, 0, x - 50, 0, gate)
    label(x - 50, 0, gate)
    wire(x + 220, 0, x + 250, 0, gate + "b")
    label(x + 250, 0, gate + "b", 1)
    wire(x + 20, 0, x + 50, 0, "vssa")
    label(x + 50, 0, "vssa", 1)
    wire(x + 180, 0, x + 150, 0, "vdda")
    label(x + 150, 0, "vdda")
    wire(x + 20, 30, x + 100, 30, "atest")
    wire(x + 100, 30, x + 180, 30, "atest")
    wire(x + 100, 30, x + 100, 80, "atest")
    label(x + 100, 80, "atest")
    for line_number, text in enumerate(notes):
        w(f"T {{{text}}} {x - 60} {140 + 20 * line_number} 0 0 0.25 0.25 {{}}")

# gate filters, a resistor into a cap_cmim on each enable line
for column, (tag, source, enable, *_) in enumerate(paths):
    if tag not in filters:
        continue
    model, rw, rl, bends, side, notes = filters[tag]
    x = -160 + 460 * column
    for offset, (drive, gate, rail) in enumerate(((enable, f"{tag}_gate", "vssa"),
                                                  (enable + "b", f"{tag}_gateb", "vdda"))):
        xr = x + 320 * offset
        w(f"C {{sg13g2_pr/{model}.sym}} {xr} 400 0 0 {{name=R{tag}g{offset + 1} w={rw} l={rl} model={model} body=vssa spiceprefix=X b={bends} m=1}}")
        label(xr, 370, drive)
        label(xr, 430, gate)
        w(f"C {{sg13g2_pr/cap_cmim.sym}} {xr + 100} 400 0 0 {{name=C{tag}g{offset + 1} model=cap_cmim w={side} l={side} m=1 spiceprefix=X}}")
        label(xr + 100, 370, gate)
        label(xr + 100, 430, rail)
    text = "\n".join(notes).format(source=source)
    w(f"T {{{text}}} {x - 60} 480 0 0 0.25 0.25 {{}}")

w("T {typed out by wesel_testmux.py beside this file} -160 -520 0 0 0.3 0.3 {}")
w("T {resistors sit on the out side, so switch charge and the")
w("discharged pad side land on atest rather than on out} -160 -480 0 0 0.25 0.25 {}")

with open(__file__.replace(".py", ".sch"), "w") as handle:
    handle.write("\n".join(out) + "\n")
