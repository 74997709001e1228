"""Add EXTBlock over the rppd bodies of the GDS that Magic wrote, and assemble wesel_core from both cells.

With one GDS file in place of the folder, it adds EXTBlock to that leaf alone."""

import os
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
CELLS = ("wesel_bias", "wesel_buffer")


def add_nsd(layout):
    """Magic writes rhigh exactly as rppd, without the nSD that makes it rhigh, so each rhigh cell
    gets nSD over its pSD."""
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("rhigh")]
    for cell in cells:
        cell.shapes(layout.layer(*NSD)).insert(cell.shapes(layout.layer(*PSD)))
    return len(cells)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    rhigh = add_nsd(layout)
    if rhigh:
        print(f"{path}: nSD on {rhigh} rhigh cells")
    top = layout.top_cell()
    # Magic may write a resistor's implant in a parent cell, so the match is made flat in the top cell
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    blocks = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged().interacting(bodies)
    top.shapes(layout.layer(*EXTBLOCK)).insert(blocks)
    layout.write(path)
    return blocks.count()


def assemble(directory):
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    for name in CELLS:
        layout.read(os.path.join(directory, f"{name}.gds"), options)
    core = layout.create_cell("wesel_core")
    # both cells are drawn in the same coordinates, so they are placed without offset
    for name in CELLS:
        core.insert(db.CellInstArray(layout.cell(name).cell_index(), db.Trans()))
    path = os.path.join(directory, "wesel_core.gds")
    layout.write(path)
    return path


def main(argv):
    if len(argv) == 1 and argv[0].endswith(".gds") and os.path.isfile(argv[0]):
        # a leaf with a script of its own: EXTBlock only
        print(f"{argv[0]}: EXTBlock on {add_extblock(argv[0])} resistor bodies")
        return 0
    if len(argv) != 1 or not os.path.isdir(argv[0]):
        print("usage: finish_gds.py GDS_DIR | finish_gds.py LEAF.gds", file=sys.stderr)
        return 2
    directory = argv[0]
    for name in CELLS:
        path = os.path.join(directory, f"{name}.gds")
        print(f"{path}: EXTBlock on {add_extblock(path)} resistor bodies")
    print(f"{assemble(directory)}: {' and '.join(CELLS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
