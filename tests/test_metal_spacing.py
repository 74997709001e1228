import pytest

from gds_cases import run_main, write_gds
from wesel.metal_spacing import IND, METALS, main

ACTIV = (1, 0)


def beside(metal, width, run, gap, neighbour=0.2, at=0.0):
    # a wide line along x and a narrow one above it, facing it over run
    layer = METALS[metal]
    return [
        (layer, (at, 0, at + run + 4, width)),
        (layer, (at + 2, width + gap, at + 2 + run, width + gap + neighbour)),
    ]


def run_check(capsys, *args):
    return run_main(main, capsys, *args)


def figure(lines):
    name, value = lines[-1].split(" = ")
    assert name == "wide_space_violations"
    return int(value)


LIMITS = [
    ("Metal1", 0.5, 2.0, 0.22, "M1.e"),
    ("Metal3", 0.5, 2.0, 0.24, "M3.e"),
    ("Metal1", 12.0, 12.0, 0.60, "M1.f"),
    ("Metal5", 12.0, 12.0, 0.60, "M5.f"),
    ("TopMetal2", 6.0, 60.0, 5.0, "TM2.bR"),
]


@pytest.mark.parametrize("metal, width, run, space, rule", LIMITS)
def test_space_just_over_the_limit_passes(tmp_path, capsys, metal, width, run, space, rule):
    path = write_gds(tmp_path / "over.gds", beside(metal, width, run, space + 0.01))
    status, lines, _ = run_check(capsys, path)
    assert (status, figure(lines)) == (0, 0)


@pytest.mark.parametrize("metal, width, run, space, rule", LIMITS)
def test_space_just_under_the_limit_fails(tmp_path, capsys, metal, width, run, space, rule):
    path = write_gds(tmp_path / "under.gds", beside(metal, width, run, space - 0.01))
    status, lines, _ = run_check(capsys, path)
    assert (status, figure(lines)) == (1, 1)
    assert lines[-2].startswith(f"{rule}: {metal} space {space - 0.01:.3f} um")


@pytest.mark.parametrize("reverse", [False, True])
def test_shape_order_does_not_matter(tmp_path, capsys, reverse):
    shapes = beside("Metal2", 0.2, 5.0, 0.22) + beside("Metal2", 1.0, 5.0, 0.22, at=20)
    if reverse:
        shapes.reverse()
    status, lines, _ = run_check(capsys, write_gds(tmp_path / "order.gds", shapes))
    assert (status, figure(lines)) == (1, 1)
    assert lines[-2].startswith("M2.e:") and "(22.000, 1.000) to (27.000, 1.220) um" in lines[-2]


@pytest.mark.parametrize("width, violations", [(0.30, 0), (0.31, 1)])
def test_line_must_be_wider_than_the_limit(tmp_path, capsys, width, violations):
    path = write_gds(tmp_path / "width.gds", beside("Metal1", width, 2.0, 0.2))
    status, lines, _ = run_check(capsys, path)
    assert (status, figure(lines)) == (violations, violations)


@pytest.mark.parametrize("run, violations", [(1.0, 0), (1.01, 1)])
def test_run_must_be_longer_than_the_limit(tmp_path, capsys, run, violations):
    path = write_gds(tmp_path / "run.gds", beside("Metal4", 1.0, run, 0.22))
    status, lines, _ = run_check(capsys, path)
    assert (status, figure(lines)) == (violations, violations)


def test_wide_lines_fail_both_rules(tmp_path, capsys):
    path = write_gds(tmp_path / "both.gds", beside("Metal2", 12.0, 12.0, 0.2))
    status, lines, _ = run_check(capsys, path)
    assert (status, figure(lines)) == (1, 2)
    assert [line.split(":")[0] for line in lines[1:3]] == ["M2.e", "M2.f"]


def test_notch_of_one_polygon_counts(tmp_path, capsys):
    layer = METALS["Metal1"]
    shapes = [(layer, (0, 0, 3, 1)), (layer, (0, 1, 1, 4)), (layer, (1.2, 1, 2.2, 4))]
    status, lines, _ = run_check(capsys, write_gds(tmp_path / "notch.gds", shapes))
    assert (status, figure(lines)) == (1, 1)
    assert "(1.000, 1.000) to (1.200, 4.000) um" in lines[-2]


def test_topmetal2_inside_an_inductor_is_not_wide(tmp_path, capsys):
    shapes = beside("TopMetal2", 6.0, 60.0, 4.0, neighbour=2.0) + [(IND, (-1, -1, 70, 7))]
    status, lines, _ = run_check(capsys, write_gds(tmp_path / "ind.gds", shapes))
    assert (status, figure(lines)) == (0, 0)


def test_layout_without_checked_metal_is_an_error(tmp_path, capsys):
    path = write_gds(tmp_path / "activ.gds", [(ACTIV, (0, 0, 1, 1))])
    status, lines, error = run_check(capsys, path)
    assert status == 2 and "holds none of" in error and not lines


@pytest.mark.parametrize("content", [b"", b"not a layout\n", None])
def test_unreadable_file_is_an_error(tmp_path, capsys, content):
    path = tmp_path / "bad.gds"
    if content is None:
        whole = write_gds(tmp_path / "whole.gds", beside("Metal1", 1.0, 2.0, 0.3)).read_bytes()
        content = whole[: len(whole) // 2]
    path.write_bytes(content)
    status, lines, error = run_check(capsys, path)
    assert status == 2 and error and not lines


def test_missing_file_is_an_error(tmp_path, capsys):
    status, lines, error = run_check(capsys, tmp_path / "absent.gds")
    assert status == 2 and "absent.gds" in error and not lines
