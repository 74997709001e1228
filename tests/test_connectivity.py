import klayout.db as db
import pytest

from gds_cases import run_main, write_gds
from wesel.connectivity import main

# Metal1 to TopMetal2 with the vias between, as the kit's layer map numbers them
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
METAL1, METAL2, TOP_METAL2 = METALS[0], METALS[1], METALS[-1]
VIA1 = VIAS[0]
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL1_PIN = (8, 2)
TEXT = 25


def shape(layer, x1, y1, x2, y2):
    return ("shape", layer, (x1, y1, x2, y2))


def label(name, x, y, metal=METAL1, datatype=TEXT):
    return ("label", (metal[0], datatype), name, x, y)


def place(child, trans=db.DTrans()):
    return ("place", child, trans)


def at(x, y, rotation=db.DTrans.R0):
    # DTrans(x, y) with whole numbers would be read as a rotation code and a mirror flag
    return db.DTrans(rotation, db.DVector(x, y))


def pads(name="vssa", left=0.0, right=10.0, layer=METAL1):
    # two 1 um pads on one row, each with its label in the middle
    return [
        shape(layer, left, 0, left + 1, 1),
        label(name, left + 0.5, 0.5, layer),
        shape(layer, right, 0, right + 1, 1),
        label(name, right + 0.5, 0.5, layer),
    ]


def write_cells(path, cells, reverse=False):
    layout = db.Layout()
    layout.dbu = 0.001
    names = sorted(cells, reverse=reverse)
    made = {name: layout.create_cell(name) for name in names}
    for name in names:
        cell = made[name]
        for kind, *item in reversed(cells[name]) if reverse else cells[name]:
            if kind == "shape":
                layer, box = item
                cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
            elif kind == "label":
                layer, text, x, y = item
                cell.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
            else:
                child, trans = item
                cell.insert(db.DCellInstArray(made[child].cell_index(), trans))
    layout.write(str(path))
    return path


def run(capsys, *args):
    return run_main(main, capsys, *args)


def figure(lines):
    name, value = lines[-1].split(" = ")
    assert name == "split_nets"
    return int(value)


def test_pads_joined_by_a_bar_pass(tmp_path, capsys):
    items = pads() + [shape(METAL1, 0, 0.25, 11, 0.75)]
    status, lines, _ = run(capsys, write_cells(tmp_path / "bar.gds", {"TOP": items}))
    assert (status, figure(lines)) == (0, 0)
    assert lines == ["cell TOP: 1 ports, 0 split", "split_nets = 0"]


def test_cut_bar_fails(tmp_path, capsys):
    items = pads() + [shape(METAL1, 0, 0.25, 5, 0.75), shape(METAL1, 5.2, 0.25, 11, 0.75)]
    status, lines, _ = run(capsys, write_cells(tmp_path / "cut.gds", {"TOP": items}))
    assert (status, figure(lines)) == (1, 1)
    assert lines[0] == "cell TOP: 1 ports, 1 split"
    assert lines[1] == "  vssa not joined in metal: (0.500, 0.500) um in TOP | (10.500, 0.500) um in TOP"


@pytest.mark.parametrize("layers", [[ACTIV, CONT], [ACTIV], [GATPOLY], [NWELL], [METAL1_PIN]])
def test_no_join_outside_the_metal_stack(tmp_path, capsys, layers):
    # one plate under both pads on the given layers, as a substrate tap or a well would lie
    items = pads()
    for layer in layers:
        items.append(shape(layer, -0.2, -0.2, 11.2, 1.2))
    status, lines, _ = run(capsys, write_cells(tmp_path / "tap.gds", {"TOP": items}))
    assert (status, figure(lines)) == (1, 1)


@pytest.mark.parametrize("vias, split", [(2, 0), (1, 1)])
def test_via_and_metal2_join(tmp_path, capsys, vias, split):
    items = pads() + [shape(METAL2, 0, 0, 11, 1)]
    items += [shape(VIA1, 0.4, 0.4, 0.6, 0.6), shape(VIA1, 10.4, 0.4, 10.6, 0.6)][:vias]
    status, lines, _ = run(capsys, write_cells(tmp_path / "via.gds", {"TOP": items}))
    assert (status, figure(lines)) == (split, split)


@pytest.mark.parametrize("missing", [None, *VIAS])
def test_every_via_of_the_stack_counts(tmp_path, capsys, missing):
    # a tower from Metal1 to TopMetal2, labelled on a Metal1 pad at its foot and at the far end of the
    # TopMetal2 line from its top
    items = [shape(layer, 0, 0, 1, 1) for layer in METALS]
    items += [shape(layer, 0.2, 0.2, 0.8, 0.8) for layer in VIAS if layer != missing]
    items += [label("vssa", 0.5, 0.5), shape(TOP_METAL2, 0, 0, 21, 1)]
    items.append(label("vssa", 20.5, 0.5, TOP_METAL2))
    status, lines, _ = run(capsys, write_cells(tmp_path / "stack.gds", {"TOP": items}))
    split = 0 if missing is None else 1
    assert (status, figure(lines)) == (split, split)


def assembly(joined, trans=at(10, 0)):
    # one pad in each of two subcells, joined in the parent when asked
    pad = [shape(METAL1, 0, 0, 1, 1), label("vssa", 0.5, 0.5)]
    top = [place("BIAS"), place("DRIVER", trans)]
    if joined:
        top.append(shape(METAL1, 0, 0.25, 10, 0.75))
    return {"BIAS": pad, "DRIVER": pad, "TOP": top}


@pytest.mark.parametrize("trans", [at(10, 0), at(10, 0, db.DTrans.R90)])
def test_assembly_joined_in_the_parent_passes(tmp_path, capsys, trans):
    path = write_cells(tmp_path / "joined.gds", assembly(True, trans))
    status, lines, _ = run(capsys, path)
    assert (status, figure(lines)) == (0, 0)
    assert lines[:3] == [f"cell {name}: 1 ports, 0 split" for name in ("BIAS", "DRIVER", "TOP")]


@pytest.mark.parametrize("trans, where", [
    (at(10, 0), "(10.500, 0.500)"),
    (at(10, 0, db.DTrans.R90), "(9.500, 0.500)"),
])
def test_assembly_not_joined_fails(tmp_path, capsys, trans, where):
    status, lines, _ = run(capsys, write_cells(tmp_path / "apart.gds", assembly(False, trans)))
    assert (status, figure(lines)) == (1, 1)
    assert lines[2] == "cell TOP: 1 ports, 1 split"
    assert lines[3] == f"  vssa not joined in metal: (0.500, 0.500) um in BIAS | {where} um in DRIVER"


def test_unlabelled_level_is_looked_through(tmp_path, capsys):
    cells = assembly(False)
    cells["CORE"] = cells.pop("TOP")
    cells["CHIP"] = [place("CORE", at(0, 100))]
    status, lines, _ = run(capsys, write_cells(tmp_path / "chip.gds", cells))
    assert (status, figure(lines)) == (1, 1)
    assert [line.split(":")[0] for line in lines[:3]] == ["cell BIAS", "cell DRIVER", "cell CHIP"]
    assert "(0.500, 100.500) um in BIAS | (10.500, 100.500) um in DRIVER" in lines[3]


def test_labels_of_the_parent_add_to_those_of_the_subcells(tmp_path, capsys):
    cells = assembly(False)
    cells["TOP"] += [shape(METAL1, 0, 0, 1, 3), label("vssa", 0.5, 2.5)]
    status, lines, _ = run(capsys, write_cells(tmp_path / "both.gds", cells))
    assert (status, figure(lines)) == (1, 1)
    groups = lines[3].split(": ")[1].split(" | ")
    assert groups == ["(0.500, 0.500) um in BIAS, (0.500, 2.500) um in TOP", "(10.500, 0.500) um in DRIVER"]


@pytest.mark.parametrize("joined", [False, True])
def test_order_does_not_matter(tmp_path, capsys, joined):
    cells = assembly(joined)
    cells["TOP"] += pads("vb2", 30, 40) + [shape(METAL1, 30, 0.25, 41, 0.75)]
    answers = []
    for reverse in (False, True):
        answers.append(run(capsys, write_cells(tmp_path / f"order{reverse}.gds", cells, reverse)))
    assert answers[0] == answers[1]
    status, lines, _ = answers[0]
    assert (status, figure(lines)) == ((0, 0) if joined else (1, 1))


@pytest.mark.parametrize("datatype", [0, 1, 2, 25])
def test_label_datatypes(tmp_path, capsys, datatype):
    items = [shape(METAL2, 0, 0, 1, 1), label("out", 0.5, 0.5, METAL2, datatype)]
    status, lines, _ = run(capsys, write_cells(tmp_path / "text.gds", {"TOP": items}))
    assert (status, lines) == (0, ["cell TOP: 1 ports, 0 split", "split_nets = 0"])


def test_files_add_up(tmp_path, capsys):
    apart = write_cells(tmp_path / "apart.gds", assembly(False))
    cut = write_cells(tmp_path / "cut.gds", {"TOP": pads()})
    status, lines, _ = run(capsys, apart, cut, apart)
    assert (status, figure(lines)) == (1, 3)
    assert len([line for line in lines if line.startswith("cell ")]) == 7


@pytest.mark.parametrize("item, message", [
    (label("vssa", 5.5, 5.0), "sits on no Metal1"),
    (label("vssa", 0.5, 0.5, METAL2), "sits on no Metal2"),
    (label("vssa", 0.5, 0.5, ACTIV), "unknown layer"),
    (label("vssa", 0.5, 0.5, METAL1, 22), "unknown layer"),
])
def test_label_off_the_metal_is_an_error(tmp_path, capsys, item, message):
    items = pads() + [shape(METAL1, 0, 0.25, 11, 0.75), item]
    status, lines, error = run(capsys, write_cells(tmp_path / "off.gds", {"TOP": items}))
    assert status == 2 and message in error and not lines


def test_file_without_labels_is_an_error(tmp_path, capsys):
    path = write_gds(tmp_path / "bare.gds", [(METAL1, (0, 0, 1, 1))])
    status, lines, error = run(capsys, path)
    assert status == 2 and "no port labels" in error and not lines


@pytest.mark.parametrize("content", [b"", b"not a layout\n", None])
def test_unreadable_file_is_an_error(tmp_path, capsys, content):
    path = tmp_path / "bad.gds"
    if content is None:
        whole = write_cells(tmp_path / "whole.gds", assembly(True)).read_bytes()
        content = whole[: len(whole) // 2]
    path.write_bytes(content)
    status, lines, error = run(capsys, path)
    assert status == 2 and error and not lines


def test_missing_file_is_an_error(tmp_path, capsys):
    good = write_cells(tmp_path / "good.gds", assembly(True))
    status, lines, error = run(capsys, good, tmp_path / "absent.gds")
    assert status == 2 and "absent.gds" in error and not lines
