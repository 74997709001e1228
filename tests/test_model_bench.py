import pytest

from wesel.model import Ladder
from wesel.model_bench import (BenchError, PROBE_CODES, ladder_from_probes, lin_circuit, print_ladder,
                               read_table, read_values, static_circuit)

LADDER = "xdut.xloop.xladder"


def probe_text(code, unit=9000.0, switch=6.0, drop=None):
    lines = [f"probe {code}", "at_vrefh = 1.2", "at_vrefl = 0.0"]
    legs = [str(bit) for bit in range(8)] + ["t"]
    names = [f"xr{leg}a" for leg in legs] + [f"xr{leg}b" for leg in legs] + [f"xra{arm}" for arm in range(7)]
    lines += [f"@n.{LADDER}.{name}.nr1[r_dc] = {unit}" for name in names if name != drop]
    for index, leg in enumerate(legs):
        high = leg != "t" and code >> index & 1
        current = 30e-6 if high else -30e-6
        rail = 1.2 if high else 0.0
        end = rail - current * switch
        lines.append(f"at_leg{leg} = {end}")
        lines.append(f"at_mid{leg} = {end - current * unit}")
    return "\n".join(lines)


def test_switches_from_leg_voltages():
    blocks = read_values("\n".join(probe_text(code) for code in PROBE_CODES))
    ladder = ladder_from_probes(blocks)
    assert ladder.switch_high[:8] == pytest.approx([6.0] * 8)
    assert ladder.switch_low == pytest.approx([6.0] * 9)
    assert ladder.units() == pytest.approx([9000.0] * 25)


# the terminating leg's high switch never closes, so only its low switch counts
@pytest.mark.parametrize("high, low, worst_high, worst_low", [
    ([4, 12, 7, 5, 6, 3, 8, 9, 50], [5, 11, 6, 4, 7, 3, 6, 5, 2], "12.000", "11.000"),
    ([9, 8, 3, 6, 5, 7, 12, 4, 50], [2, 5, 6, 3, 7, 4, 6, 11, 5], "12.000", "11.000"),
    ([4, 12, 7, 5, 6, 3, 8, 9, 1], [5, 11, 6, 4, 7, 3, 6, 5, 20], "12.000", "20.000"),
    ([9, 8, 3, 6, 5, 7, 12, 4, 1], [5, 6, 3, 7, 4, 6, 11, 5, 20], "12.000", "20.000"),
])
def test_printed_switch_is_the_largest(capsys, high, low, worst_high, worst_low):
    ladder = Ladder([9000.0] * 9, [9000.0] * 9, [9000.0] * 7, [float(value) for value in high],
                    [float(value) for value in low])
    print_ladder(ladder)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["switch_high_ohm"] == worst_high
    assert printed["switch_low_ohm"] == worst_low


def test_missing_unit_is_an_error():
    text = probe_text(PROBE_CODES[0], drop="xr3b") + "\n" + probe_text(PROBE_CODES[1], drop="xr3b")
    with pytest.raises(BenchError, match="xr3b"):
        ladder_from_probes(read_values(text))


def test_missing_operating_point_is_an_error():
    with pytest.raises(BenchError, match="no operating point"):
        ladder_from_probes(read_values(probe_text(PROBE_CODES[0])))


def test_garbled_value_is_an_error():
    with pytest.raises(BenchError):
        read_values("probe 85\nat_vrefh = 1.2.3")


def test_garbled_table_line_is_an_error(tmp_path):
    table = tmp_path / "impedance.dat"
    rows = [f"{10 ** k:g} 9000 0 {10 ** k:g} 0.9 0" for k in range(4)]
    table.write_text("\n".join(rows) + "\n")
    assert read_table(table, 6).shape == (4, 6)

    rows[2] = "1000 9000 nan? 1000 0.9 0"
    table.write_text("\n".join(rows) + "\n")
    with pytest.raises(BenchError, match="unreadable line"):
        read_table(table, 6)


def test_code_pulses_become_levels_of_code_value():
    circuit = "vc7 c7 0 pulse(0 {vddd} 128u 1n 1n 127.999u 256u)\nvc0 c0 0 pulse(0 {vddd} 1u 1n 1n 0.999u 2u)"
    lines = static_circuit(circuit).splitlines()
    assert lines[0] == "vc7 c7 0 {vddd*(floor(code_value/128)-2*floor(code_value/256))}"
    assert lines[1] == "vc0 c0 0 {vddd*(floor(code_value/1)-2*floor(code_value/2))}"


def test_deck_without_control_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "lin.sp").write_text("lin\nr1 a 0 1k\n.end\n")
    with pytest.raises(BenchError):
        lin_circuit(tmp_path, "header.spice", "cells.spice")
