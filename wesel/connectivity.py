"""Every port of a cell or assembly is one net in metal (Metal1 to TopMetal2 and the vias between)."""

import argparse
import sys
from collections import defaultdict

import klayout.db as db

from wesel.latchup import METAL_LAYERS, LayoutError, flat_region, read_layout

METALS = METAL_LAYERS
# each via joins the metal of its position in METALS to the next one
VIAS = {
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "TopVia1": (125, 0),
    "TopVia2": (133, 0),
}

# Magic writes port labels on the text datatype of the metal (25). Texts on the drawing, label and
# pin datatypes are taken as labels as well, because other tools write them there
LABEL_DATATYPES = (0, 1, 2, 25)
LABEL_LAYERS = {
    (layer, datatype): metal for metal, (layer, _) in METALS.items() for datatype in LABEL_DATATYPES
}


def own_labels(layout):
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal = LABEL_LAYERS.get((info.layer, info.datatype))
        for cell in layout.each_cell():
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                if metal is None:
                    raise LayoutError(f"cell {cell.name}: label {shape.text_string} on unknown layer {info}")
                label = (shape.text_string, metal, shape.text.position(), cell.name)
                labels.setdefault(cell.cell_index(), []).append(label)
    return labels


def pieces(labels, cell, trans=db.ICplxTrans(), whole=True):
    # a subcell's ports are its own labels, or for a subcell without labels, those of its subcells
    own = labels.get(cell.cell_index(), [])
    found = [(name, metal, trans * point, source) for name, metal, point, source in own]
    if found and not whole:
        return found
    for instance in cell.each_inst():
        for placement in instance.cell_inst.each_cplx_trans():
            found += pieces(labels, instance.cell, trans * placement, whole=False)
    return found


def extract(layout, cell):
    netlist = db.LayoutToNetlist(cell.name, layout.dbu)
    regions = {}
    for name, layer in {**METALS, **VIAS}.items():
        regions[name] = flat_region(layout, cell, layer)
        netlist.register(regions[name], name)

    for name in METALS:
        netlist.connect(regions[name])
    for lower, via, upper in zip(METALS, VIAS, list(METALS)[1:]):
        netlist.connect(regions[lower], regions[via])
        netlist.connect(regions[via], regions[upper])
    netlist.extract_netlist()
    return netlist, regions


def split_ports(layout, labels, cell):
    netlist, regions = extract(layout, cell)
    um = layout.dbu
    nets = defaultdict(lambda: defaultdict(list))
    for name, metal, point, source in sorted(pieces(labels, cell)):
        where = f"({point.x * um:.3f}, {point.y * um:.3f}) um in {source}"
        net = netlist.probe_net(regions[metal], point)
        if net is None:
            raise LayoutError(f"cell {cell.name}: label {name} at {where} sits on no {metal}")
        nets[name][net.cluster_id].append(where)

    split = {}
    for name, groups in nets.items():
        if len(groups) > 1:
            split[name] = sorted(", ".join(group) for group in groups.values())
    return len(nets), split


def check(path):
    layout = read_layout(path)
    labels = own_labels(layout)
    if not labels:
        raise LayoutError(f"{path}: no port labels on {', '.join(METALS)}")

    tops = {cell.cell_index() for cell in layout.top_cells()}
    checked = [layout.cell(index) for index in tops | set(labels)]
    checked.sort(key=lambda cell: (cell.cell_index() in tops, cell.name))
    return [(cell.name, *split_ports(layout, labels, cell)) for cell in checked]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    # every file is checked before anything is printed, so that an error leaves no partial count
    try:
        results = [row for path in args.gds for row in check(path)]
    except LayoutError as error:
        print(f"connectivity: {error}", file=sys.stderr)
        return 2

    total = 0
    for cell, count, split in results:
        print(f"cell {cell}: {count} ports, {len(split)} split")
        for name, groups in sorted(split.items()):
            print(f"  {name} not joined in metal: {' | '.join(groups)}")
        total += len(split)
    print(f"split_nets = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
