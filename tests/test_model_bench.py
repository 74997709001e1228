import json
from pathlib import Path

import numpy as np
import pytest

from wesel.model import Buffer, Ladder, ladder_output, predict
from wesel.model_bench import (BenchError, PROBE_CODES, SOURCE_OHM, agreement, branches, closed, lin_circuit,
                               lin_run_at_hand, print_ladder, read_table, read_values, solve_ladder,
                               static_circuit)

VREF = 1.2


def ladder_nets(resistance, code, leak_high=0.0, leak_low=0.0):
    """Node voltages of a ladder with the given branch resistances and open-switch leakage, by nodal
    analysis, including the reference nodes behind the 2 ohm sources."""
    names = branches()
    nets = sorted({net for _, a, b in names for net in (a, b)})
    index = {net: position for position, net in enumerate(nets)}
    conductance = np.zeros((len(nets), len(nets)))
    current = np.zeros(len(nets))
    for branch in names:
        if not closed(branch, code):
            continue
        name, a, b = branch
        g = 1.0 / resistance[name]
        for x, y in ((a, b), (b, a)):
            conductance[index[x], index[x]] += g
            conductance[index[x], index[y]] -= g
    conductance[index["vrefh"], index["vrefh"]] += 1.0 / SOURCE_OHM
    current[index["vrefh"]] += VREF / SOURCE_OHM
    conductance[index["vrefl"], index["vrefl"]] += 1.0 / SOURCE_OHM
    for leg in [str(bit) for bit in range(8)] + ["t"]:
        if leg == "t" or not code >> int(leg) & 1:
            current[index[f"leg{leg}"]] += leak_high
            current[index["vrefh"]] -= leak_high
        else:
            current[index[f"leg{leg}"]] -= leak_low
            current[index["vrefl"]] += leak_low
    volts = np.linalg.solve(conductance, current)
    values = {f"at_{net}": float(volts[index[net]]) for net in nets}
    values["at_source"] = VREF
    return values


def probe_blocks(resistance, drop=None, leak_high=0.0, leak_low=0.0):
    blocks = {}
    for code in PROBE_CODES:
        values = ladder_nets(resistance, code, leak_high, leak_low)
        values.pop(drop, None)
        blocks[f"probe {code}"] = values
    return blocks


@pytest.fixture
def drawn():
    generator = np.random.default_rng(5)
    resistance = {}
    for name, _, _ in branches():
        if name.startswith("switch"):
            resistance[name] = 5.0 + 2.0 * generator.random()
        else:
            resistance[name] = 9000.0 * (1 + 0.002 * generator.standard_normal())
    return resistance


def test_units_and_switches_from_net_voltages(drawn):
    ladder = solve_ladder(probe_blocks(drawn), VREF)
    legs = [str(bit) for bit in range(8)] + ["t"]
    assert ladder.upper == pytest.approx([drawn[f"upper{leg}"] for leg in legs], rel=1e-6)
    assert ladder.lower == pytest.approx([drawn[f"lower{leg}"] for leg in legs], rel=1e-6)
    assert ladder.arms == pytest.approx([drawn[f"arm{arm}"] for arm in range(7)], rel=1e-6)
    assert ladder.switch_high[:8] == pytest.approx([drawn[f"switch_high{bit}"] for bit in range(8)], rel=1e-4)
    assert ladder.switch_low == pytest.approx([drawn[f"switch_low{leg}"] for leg in legs], rel=1e-4)


def test_open_switch_leakage_is_solved_and_modelled(drawn):
    blocks = probe_blocks(drawn, leak_high=7e-9, leak_low=8e-9)
    ladder = solve_ladder(blocks, VREF)
    assert ladder.leak_high == pytest.approx(7e-9, rel=1e-3)
    assert ladder.leak_low == pytest.approx(8e-9, rel=1e-3)
    for code in PROBE_CODES:
        assert ladder_output(ladder, [code])[0] == pytest.approx(blocks[f"probe {code}"]["at_lad"], abs=1e-9)


def test_missing_net_is_an_error(drawn):
    with pytest.raises(BenchError, match="at_mid3"):
        solve_ladder(probe_blocks(drawn, drop="at_mid3"), VREF)


def test_missing_operating_point_is_an_error(drawn):
    blocks = probe_blocks(drawn)
    del blocks[f"probe {PROBE_CODES[1]}"]
    with pytest.raises(BenchError, match="no operating point"):
        solve_ladder(blocks, VREF)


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


def lin_run(tmp_path, seed=1, codes=256):
    """A bench folder and a finished lin run beside it, as signoff lays them out, and the probe
    operating points of the same draw."""
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 1\n.option seed=1\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt top a b\nr1 a b 1k\n.ends\n")
    spec = tmp_path / "spec"
    directory = spec / "model" / "tt_sample_1"
    directory.mkdir(parents=True)
    run = spec / "lin" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"* run at tt\n.option seed={seed}\n.temp 27\n.include cells.spice\n"
                                "xdut a b top\n.control\ntran 1n 1u\n.endc\n.end\n")
    (run / "cells.spice").write_text(".subckt buf a y\nr1 a y 1\n.ends\n" + netlist.read_text())
    rows = "".join(f"{code} {code * VREF / 256:.6f}\n" for code in range(codes))
    (run / "lin.dat").write_text("# code vout\n" + rows)
    (run / "lad.dat").write_text("# code vlad\n" + rows)
    probes = {f"probe {code}": {"at_lad": code * VREF / 256} for code in PROBE_CODES}
    return directory, header, netlist, probes


def test_finished_lin_run_of_the_same_sample_is_read(tmp_path):
    found = lin_run_at_hand(*lin_run(tmp_path))
    assert found is not None
    assert len(found[1]) == 256


def test_lin_run_of_another_seed_is_not_read(tmp_path):
    assert lin_run_at_hand(*lin_run(tmp_path, seed=2)) is None


def test_unfinished_lin_run_is_not_read(tmp_path):
    assert lin_run_at_hand(*lin_run(tmp_path, codes=200)) is None


def test_lin_run_of_other_cells_is_not_read(tmp_path):
    directory, header, netlist, probes = lin_run(tmp_path)
    netlist.write_text(".subckt top a b\nr1 a b 2k\n.ends\n")
    assert lin_run_at_hand(directory, header, netlist, probes) is None


def test_lin_run_of_another_draw_is_not_read(tmp_path):
    directory, header, netlist, probes = lin_run(tmp_path)
    probes[f"probe {PROBE_CODES[0]}"]["at_lad"] += 100e-6
    assert lin_run_at_hand(directory, header, netlist, probes) is None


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


def test_perturbed_transistor_output_moves_agreement_but_not_model():
    # written by wesel.model_bench on the model folder of tt sample 1 of the CI run of 64e2031
    data = json.loads((Path(__file__).parent / "cases" / "model_tt_sample_1.json").read_text())
    probes = {f"probe {code}": values for code, values in data["probes"].items()}
    buffer = Buffer(inputs=np.array(data["buffer"]["inputs"]), errors=np.array(data["buffer"]["errors"]))
    out = dict(enumerate(data["transistor_out"]))
    model = predict(solve_ladder(probes, VREF), buffer)
    _, _, before = agreement(model, out, VREF)

    perturbed = dict(out)
    for code in (40, 128, 200):
        perturbed[code] += 0.3 * VREF / 256
    rebuilt = predict(solve_ladder(probes, VREF), buffer)
    _, _, after = agreement(rebuilt, perturbed, VREF)
    assert np.array_equal(rebuilt.out, model.out)
    assert before < 0.01
    assert after > 0.25
