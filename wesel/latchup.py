"""LU.b on a GDS: every part of N+ Activ in PWell lies within 20 um of a pSD Activ tie in PWell."""

import argparse
import math
import sys

import klayout.db as db

TIE_REACH_UM = 20.0
DISK_VERTICES = 128

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

GDS_HEADER = b"\x00\x06\x00\x02"
METAL_LAYERS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}


class LayoutError(ValueError):
    pass


def read_layout(path):
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}") from None
    if header != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from None
    return layout


def load_cell(path, name=None):
    layout = read_layout(path)
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)[:5])
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius):
    # vertices are truncated toward the centre, so the disk never reaches past the radius
    steps = [2 * math.pi * k / DISK_VERTICES for k in range(DISK_VERTICES)]
    return db.Polygon([db.Point(int(radius * math.cos(a)), int(radius * math.sin(a))) for a in steps])


def untied_nplus(layout, cell):
    def region(layer):
        return flat_region(layout, cell, layer)

    activ = region(ACTIV)
    if activ.is_empty():
        raise LayoutError(f"cell {cell.name} holds no Activ {ACTIV[0]}/{ACTIV[1]}")

    psd = region(PSD)
    outside_pwell = region(NWELL) + region(PWELL_BLOCK)
    nplus = activ - psd - region(NSD_BLOCK) - outside_pwell
    ties = (activ & psd) - outside_pwell

    reach = ties.minkowski_sum(disk(round(TIE_REACH_UM / layout.dbu))).merged()
    return nplus, ties, (nplus - reach).merged()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, needed when the file has several top cells")
    args = parser.parse_args(argv)

    try:
        layout, cell = load_cell(args.gds, args.cell)
        nplus, ties, untied = untied_nplus(layout, cell)
    except LayoutError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2

    print(f"cell {cell.name}: N+ areas in PWell {nplus.count()}, substrate ties {ties.count()}")
    um = layout.dbu
    for piece in untied.each():
        box = piece.bbox()
        print(f"LU.b: N+ Activ farther than {TIE_REACH_UM:g} um from a tie, "
              f"({box.left * um:.3f}, {box.bottom * um:.3f}) to ({box.right * um:.3f}, {box.top * um:.3f}) um")
    print(f"lub_violations = {untied.count()}")
    return 1 if untied.count() else 0


if __name__ == "__main__":
    sys.exit(main())
