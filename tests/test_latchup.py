import math

import klayout.db as db
import pytest

from gds_cases import run_main, write_gds
from wesel.latchup import ACTIV, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK, main

METAL1 = (8, 0)


def tie(x, y=0.0):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


def nplus(x, y=0.0, length=1.0):
    return [(ACTIV, (x, y, x + length, y + 1))]


def run(capsys, *args):
    return run_main(main, capsys, *args)


def figure(lines):
    name, value = lines[-1].split(" = ")
    assert name == "lub_violations"
    return int(value)


def test_tie_close_by_passes(tmp_path, capsys):
    path = write_gds(tmp_path / "near.gds", nplus(0) + tie(10))
    status, lines, _ = run(capsys, path)
    assert (status, figure(lines)) == (0, 0)


def test_no_tie_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "lone.gds", nplus(0))
    status, lines, _ = run(capsys, path)
    assert (status, figure(lines)) == (1, 1)
    assert lines[-2].startswith("LU.b:") and "(0.000, 0.000) to (1.000, 1.000) um" in lines[-2]


@pytest.mark.parametrize("reverse", [False, True])
def test_shape_order_does_not_matter(tmp_path, capsys, reverse):
    shapes = nplus(0) + tie(5) + nplus(60) + tie(120, 50)
    if reverse:
        shapes.reverse()
    status, lines, _ = run(capsys, write_gds(tmp_path / "order.gds", shapes))
    assert (status, figure(lines)) == (1, 1)
    assert "(60.000, 0.000) to (61.000, 1.000) um" in lines[-2]


@pytest.mark.parametrize("gap, violations", [(19.99, 0), (20.0, 0), (20.01, 1)])
def test_reach_of_a_tie(tmp_path, capsys, gap, violations):
    shapes = nplus(0) + tie(gap)
    status, lines, _ = run(capsys, write_gds(tmp_path / "reach.gds", shapes))
    assert (status, figure(lines)) == (violations, violations)


@pytest.mark.parametrize("gap, violations", [(19.99, 0), (20.01, 1)])
def test_reach_at_an_angle(tmp_path, capsys, gap, violations):
    angle = math.radians(20)
    shapes = nplus(0) + tie(gap * math.cos(angle), gap * math.sin(angle))
    status, lines, _ = run(capsys, write_gds(tmp_path / "corner.gds", shapes))
    assert (status, figure(lines)) == (violations, violations)


def test_far_end_of_a_long_area_counts(tmp_path, capsys):
    shapes = nplus(0, length=30) + tie(-2)
    status, lines, _ = run(capsys, write_gds(tmp_path / "long.gds", shapes))
    assert (status, figure(lines)) == (1, 1)
    assert "(19.000, 0.000) to (30.000, 1.000) um" in lines[-2]


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, NSD_BLOCK])
def test_nplus_outside_pwell_is_not_counted(tmp_path, capsys, cover):
    shapes = nplus(0) + [(cover, (-1, -1, 2, 2))] + nplus(3) + tie(8)
    status, lines, _ = run(capsys, write_gds(tmp_path / "well.gds", shapes))
    assert (status, figure(lines)) == (0, 0)
    assert "N+ areas in PWell 1," in lines[0]


def test_tie_inside_nwell_does_not_count(tmp_path, capsys):
    shapes = nplus(0) + tie(5) + [(NWELL, (3, -2, 8, 3))]
    status, lines, _ = run(capsys, write_gds(tmp_path / "ntie.gds", shapes))
    assert (status, figure(lines)) == (1, 1)


@pytest.mark.parametrize("offset, violations", [(15, 0), (25, 1)])
def test_tie_in_a_subcell_counts_where_it_is_placed(tmp_path, capsys, offset, violations):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    child = layout.create_cell("TAP")
    for layer, box in tie(0):
        child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, box in nplus(0):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(offset, 0))))
    path = tmp_path / "tree.gds"
    layout.write(str(path))
    status, lines, _ = run(capsys, path)
    assert (status, figure(lines)) == (int(violations > 0), violations)


def test_no_activ_is_an_error(tmp_path, capsys):
    path = write_gds(tmp_path / "metal.gds", [(METAL1, (0, 0, 1, 1))])
    status, lines, error = run(capsys, path)
    assert status == 2 and "no Activ" in error and not lines


@pytest.mark.parametrize("content", [b"", b"not a layout\n", None])
def test_unreadable_file_is_an_error(tmp_path, capsys, content):
    path = tmp_path / "bad.gds"
    if content is None:
        whole = write_gds(tmp_path / "whole.gds", nplus(0)).read_bytes()
        content = whole[: len(whole) // 2]
    path.write_bytes(content)
    status, lines, error = run(capsys, path)
    assert status == 2 and error and not lines


def test_missing_file_is_an_error(tmp_path, capsys):
    status, lines, error = run(capsys, tmp_path / "absent.gds")
    assert status == 2 and "absent.gds" in error and not lines


def test_several_top_cells_need_a_name(tmp_path, capsys):
    path = write_gds(tmp_path / "two.gds", nplus(0) + tie(5), extra_tops=["OTHER"], extra_layer=ACTIV)
    status, _, error = run(capsys, path)
    assert status == 2 and "--cell" in error
    status, lines, _ = run(capsys, path, "--cell", "TOP")
    assert (status, figure(lines)) == (0, 0)
    status, _, error = run(capsys, path, "--cell", "NONE")
    assert status == 2 and "NONE" in error
