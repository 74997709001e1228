"""Space beside wide lines on Metal1 to Metal5 and TopMetal2 of a GDS (M1.e/f, Mn.e/f, TM2.bR)."""

import argparse
import sys

import klayout.db as db

from wesel.latchup import METAL_LAYERS, LayoutError, flat_region, load_cell

# TopMetal1 has no wide-line spacing rule of its own here
METALS = {name: layer for name, layer in METAL_LAYERS.items() if name != "TopMetal1"}
IND = (27, 0)

# rule, metal, line wider than (um), parallel run above (um), least space (um)
RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(1, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


def shadow(edge, other):
    length = other.length()
    if length == 0:
        return 0.0
    ux, uy = other.dx() / length, other.dy() / length

    def along(point):
        return (point.x - other.p1.x) * ux + (point.y - other.p1.y) * uy

    low, high = sorted((along(edge.p1), along(edge.p2)))
    return max(0.0, min(high, length) - max(low, 0.0))


def wide_edges(metal, width, dbu, exclude):
    # a line is wide where a square of side width fits inside it, the kit's measure of width
    half = round(width / 2 / dbu)
    wide = (metal - exclude).sized(-half).sized(half) & metal
    index = db.Shapes()
    index.insert(wide.edges())
    return index


def violations(layout, cell):
    metals = {name: flat_region(layout, cell, layer) for name, layer in METALS.items()}
    if all(region.is_empty() for region in metals.values()):
        raise LayoutError(f"cell {cell.name} holds none of {', '.join(METALS)}")
    inductors = flat_region(layout, cell, IND)

    dbu = layout.dbu
    found = []
    for rule, name, width, run, space in RULES:
        metal = metals[name]
        if metal.is_empty():
            continue

        # TopMetal2 inside an inductor marker does not count as a wide line
        exclude = inductors if name == "TopMetal2" else db.Region()
        index = wide_edges(metal, width, dbu, exclude)
        if index.is_empty():
            continue

        # spaces between lines and notches are found apart, because a joint space_check runs for
        # minutes on a merged polygon with many holes (a memory's Metal1)
        limit = round(space / dbu)
        options = (False, db.Metrics.Projection, None, None, None)
        close = metal.isolated_check(limit, *options) + metal.notch_check(limit, *options)
        for pair in close.each():
            nearby = db.Edges([shape.edge for shape in index.each_touching(pair.bbox())])
            sides = ((pair.first, pair.second), (pair.second, pair.first))
            runs = [shadow(part, other) for side, other in sides for part in (db.Edges([side]) & nearby).each()]
            parallel = max(runs, default=0.0) * dbu
            if parallel > run:
                found.append((rule, name, width, space, pair.distance() * dbu, parallel, pair.bbox()))
    return metals, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, needed when the file has several top cells")
    args = parser.parse_args(argv)

    try:
        layout, cell = load_cell(args.gds, args.cell)
        metals, found = violations(layout, cell)
    except LayoutError as error:
        print(f"metal_spacing: {error}", file=sys.stderr)
        return 2

    present = [name for name, region in metals.items() if not region.is_empty()]
    print(f"cell {cell.name}: checked {', '.join(present)}")
    um = layout.dbu
    for rule, name, width, space, gap, parallel, box in found:
        print(f"{rule}: {name} space {gap:.3f} um below {space:g} um beside a line wider than {width:g} um "
              f"over a run of {parallel:.3f} um, ({box.left * um:.3f}, {box.bottom * um:.3f}) "
              f"to ({box.right * um:.3f}, {box.top * um:.3f}) um")
    print(f"wide_space_violations = {len(found)}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
