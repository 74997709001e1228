"""Model bench: block decks in lin's netlist order build the model, which is judged against lin's INL."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from wesel import linearity as lin
from wesel.model import (BITS, Buffer, Ladder, code_by_code_error, output_resistance, predict,
                         thermal_density, thermal_noise_vrms)

LADDER = "xdut.xloop.xladder"
LAD = "xdut.xloop.lad"
PROBE_CODES = (85, 170)
SOURCE_OHM = 2.0
SWEEP = (1.2, 0.004, -0.001)
SAME_DRAW = 5e-6
NOISE_BAND = (1.0, 1e6)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
"""


class BenchError(RuntimeError):
    pass


def legs():
    return [str(bit) for bit in range(BITS)] + ["t"]


def lin_circuit(root, header, netlist):
    """lin's deck up to its control section, with the signoff header and cells ahead of it.

    The kit draws mismatch in netlist order, so every deck of this bench keeps lin's devices in
    lin's order and only the code sources and the analyses differ.
    """
    text = (root / "benches" / "lin.sp").read_text().replace("$ROOT", str(root))
    title, _, body = text.partition("\n")
    circuit, control, rest = body.partition(".control")
    if not control:
        raise BenchError("benches/lin.sp has no control section")
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    head = f"{title}\n.include {header}\n.include {netlist}\n.include {stdcells}\n"
    return head, circuit, control + rest


def static_circuit(circuit):
    """lin's circuit with each code bit held at the level of code_value.

    With the core and the test mux extracted, an operating point at slow_cold can need gmin stepping
    at the precharge tap of the test mux and at the node between Rz and Cc, so these decks add the
    same DC path as stab, rshunt of 1e12 ohm, which moves lad by picovolts.
    """
    lines = []
    for line in circuit.splitlines():
        match = re.match(r"^vc(\d) (c\d) 0 pulse", line)
        if match:
            bit = int(match.group(1))
            line = (f"vc{bit} {match.group(2)} 0 "
                    f"{{vddd*(floor(code_value/{2**bit})-2*floor(code_value/{2**(bit + 1)}))}}")
        lines.append(line)
    lines.append(".option rshunt=1e12")
    return "\n".join(lines) + "\n"


def with_code(circuit, code):
    fixed, count = re.subn(r"(?m)^\.param code_value = \S+", f".param code_value = {code}", circuit)
    if count != 1:
        raise BenchError("lin's circuit does not set code_value once")
    return fixed


def node_names():
    """The ladder's named nets and the reference nodes on both sides of the bench's 2 ohm sources."""
    names = {"at_source": "v(refh_src)", "at_vrefh": "v(vrefh)", "at_vrefl": "v(vrefl)",
             "at_lad": f"v({LAD})"}
    for node in range(BITS - 1):
        names[f"at_n{node}"] = f"v({LADDER}.n{node})"
    for leg in legs():
        names[f"at_mid{leg}"] = f"v({LADDER}.mid{leg})"
        names[f"at_leg{leg}"] = f"v({LADDER}.leg{leg})"
    return names


def printed(names):
    return ["print " + " ".join(names[start:start + 8]) for start in range(0, len(names), 8)]


def probe_deck(head, circuit, code):
    """An operating point at one code, which prints every named net of the ladder."""
    lines = [".control", "op", f"echo probe {code}"]
    lines += [f"let {name} = {vector}" for name, vector in node_names().items()]
    lines += printed(list(node_names()))
    lines += [".endc", ".end"]
    return head + with_code(static_circuit(circuit), code) + "\n".join(lines) + "\n"


def sweep_deck(head, circuit):
    """The buffer's DC transfer: lad held by a source and swept down from full scale, at code 255,
    where the rest switch is open and every guess sits near full scale."""
    start, stop, step = SWEEP
    lines = [
        f"vforce {LAD} 0 dc {start:g}",
        ".control",
        f"dc vforce {start:g} {stop:g} {step:g}",
        f"wrdata sweep.dat v({LAD}) v(out)",
        ".endc", ".end",
    ]
    return head + with_code(static_circuit(circuit), 255) + "\n".join(lines) + "\n"


def transient_deck(head, circuit, control):
    """lin's own deck, run here only when lin's run of this sample is not at hand."""
    return head + circuit + control


def ac_deck(head, circuit):
    """Rejection, the ladder's impedance and the output noise at mid-scale."""
    lines = [
        ".control",
        "alter ilad ac = 0", "alter vdda ac = 1",
        "ac dec 10 10k 10meg",
        "meas ac gain_100k find vdb(out) at = 100k",
        "meas ac gain_1m find vdb(out) at = 1meg",
        "echo rejection",
        "print gain_100k gain_1m",

        # ladder impedance at lad and its path to OUT, for the ladder's own thermal noise
        "alter vdda ac = 0", "alter ilad ac = 1",
        f"ac dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        f"wrdata impedance.dat v({LAD}) v(out)",

        "alter ilad ac = 0", "alter vrefh ac = 1",
        f"noise v(out) vrefh dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "echo noise",
        "print onoise_total",
        ".endc", ".end",
    ]
    return head + with_code(static_circuit(circuit), 128) + "\n".join(lines) + "\n"


def run_ngspice(directory, name, text):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice {name}.sp exited with {result.returncode}")
    for pattern in ("Error", "error:", "singular matrix", "gmin stepping", "source stepping",
                    "Transient op"):
        if pattern in result.stdout or pattern in result.stderr:
            raise BenchError(f"ngspice {name}.sp: '{pattern}' in its log")
    return result.stdout


def read_values(text):
    """Blocks of 'name = value' lines, keyed by the echo line that opens each block."""
    blocks = {"start": {}}
    current = blocks["start"]
    for line in text.splitlines():
        line = line.strip()
        if re.match(r"^(probe \d+|rejection|noise)$", line):
            current = blocks.setdefault(line, {})
            continue
        match = re.match(r"^(\S+)\s+=\s+(\S+)$", line)
        if match:
            try:
                current[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable value in {line!r}") from None
    return blocks


def branches():
    """Every resistive branch of the ladder as (name, node, node): units, then switches."""
    units = []
    for index, leg in enumerate(legs()):
        top = "n0" if leg == "t" else ("lad" if index == BITS - 1 else f"n{index}")
        units.append((f"upper{leg}", top, f"mid{leg}"))
        units.append((f"lower{leg}", f"mid{leg}", f"leg{leg}"))
    for arm in range(BITS - 1):
        units.append((f"arm{arm}", "lad" if arm == BITS - 2 else f"n{arm + 1}", f"n{arm}"))
    switches = [(f"switch_high{bit}", f"leg{bit}", "vrefh") for bit in range(BITS)]
    switches += [(f"switch_low{leg}", f"leg{leg}", "vrefl") for leg in legs()]
    return units + switches


def closed(branch, code):
    """A switch conducts when its bit selects its rail; a unit always conducts."""
    name = branch[0]
    if name.startswith("switch_high"):
        return bool(code >> int(name[len("switch_high"):]) & 1)
    if name.startswith("switch_low"):
        leg = name[len("switch_low"):]
        return leg == "t" or not code >> int(leg) & 1
    return True


def solve_ladder(blocks, vref):
    """Every unit and switch resistance from the named nets' voltages at the probe codes.

    Each net's currents sum to zero, and the current into VREFH and out of VREFL is the drop across
    the bench's 2 ohm sources, which sets the scale. The conductances are the least-squares solution
    of those equations over both codes. An open switch leaks, which at 105 C moves a major carry by
    a few hundredths of an LSB, so the solve also finds one leakage current for every open VREFH
    switch and one for every open VREFL switch.
    """
    names = branches()
    column = {branch[0]: index for index, branch in enumerate(names)}
    nets = [f"n{node}" for node in range(BITS - 1)] + ["lad"]
    nets += [f"mid{leg}" for leg in legs()] + [f"leg{leg}" for leg in legs()]
    rows, right = [], []
    for code in PROBE_CODES:
        values = blocks.get(f"probe {code}")
        if not values:
            raise BenchError(f"no operating point printed at code {code}")

        def volts(net):
            key = f"at_{net}"
            if key not in values:
                raise BenchError(f"{key} missing at code {code}")
            return values[key]

        open_high = ["t"] + [str(bit) for bit in range(BITS) if not code >> bit & 1]
        open_low = [str(bit) for bit in range(BITS) if code >> bit & 1]
        for net in nets + ["vrefh", "vrefl"]:
            row = np.zeros(len(names) + 2)
            for branch in names:
                if not closed(branch, code) or net not in branch[1:]:
                    continue
                other = branch[2] if branch[1] == net else branch[1]
                row[column[branch[0]]] += volts(other) - volts(net)
            if net.startswith("leg"):
                row[-2] = 1.0 if net[3:] in open_high else 0.0
                row[-1] = -1.0 if net[3:] in open_low else 0.0
            elif net == "vrefh":
                row[-2] = -len(open_high)
            elif net == "vrefl":
                row[-1] = len(open_low)
            rows.append(row)
            if net == "vrefh":
                right.append(-(volts("source") - volts("vrefh")) / SOURCE_OHM)
            elif net == "vrefl":
                right.append(volts("vrefl") / SOURCE_OHM)
            else:
                right.append(0.0)
    matrix, right = np.array(rows), np.array(right)

    scale = np.abs(matrix).max(axis=0)
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, right, rcond=None)
    if rank < matrix.shape[1]:
        raise BenchError(f"the probe codes determine only {rank} of {matrix.shape[1]} unknowns")
    solution = solution / scale
    conductance = {branch[0]: value for branch, value in zip(names, solution)}
    if any(not value > 0 for value in conductance.values()):
        raise BenchError("a solved conductance is not positive")
    ohms = {key: 1.0 / value for key, value in conductance.items()}

    switch_high = [ohms[f"switch_high{bit}"] for bit in range(BITS)]
    return Ladder(upper=[ohms[f"upper{leg}"] for leg in legs()],
                  lower=[ohms[f"lower{leg}"] for leg in legs()],
                  arms=[ohms[f"arm{arm}"] for arm in range(BITS - 1)],
                  switch_high=switch_high + [float(np.mean(switch_high))],
                  switch_low=[ohms[f"switch_low{leg}"] for leg in legs()], vref=vref,
                  source_high=SOURCE_OHM, source_low=SOURCE_OHM,
                  leak_high=float(solution[-2]), leak_low=float(solution[-1]))


def read_table(path, columns):
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"unreadable line in {path.name}: {line!r}") from None
    table = np.array(rows)
    if table.ndim != 2 or table.shape[0] < 3 or table.shape[1] < columns:
        raise BenchError(f"{path.name} has too few rows or columns")
    return table


def buffer_from_sweep(path):
    """V(OUT) - V(lad) against V(lad), from the DC sweep's wrdata columns."""
    table = read_table(path, 4)
    inputs, outputs = table[:, 1], table[:, 3]
    expected = int(round((SWEEP[1] - SWEEP[0]) / SWEEP[2])) + 1
    if len(inputs) != expected:
        raise BenchError(f"{path.name} holds {len(inputs)} points, not {expected}")
    return Buffer(inputs=inputs, errors=outputs - inputs)


def ladder_noise_at_out(directory, temperature_c):
    """Thermal noise of the ladder at OUT, 4kT Re(Z) |H|^2 integrated over the band."""
    table = read_table(directory / "impedance.dat", 6)
    frequency = table[:, 0]
    impedance = table[:, 1] + 1j * table[:, 2]
    out = table[:, 4] + 1j * table[:, 5]
    density = thermal_density(impedance.real, temperature_c) * np.abs(out / impedance) ** 2
    return float(math.sqrt(trapezoid(density, frequency)))


def print_ladder(ladder):
    units = ladder.units()
    alone = predict(ladder)
    print(f"unit_mean_ohm = {units.mean():.2f}")
    print(f"unit_sigma_pct = {100 * units.std(ddof=1) / units.mean():.4f}")
    print(f"switch_high_ohm = {max(ladder.switch_high[:BITS]):.3f}")
    print(f"switch_low_ohm = {max(ladder.switch_low):.3f}")
    print(f"ladder_inl_lsb = {alone.inl_lsb:.5f}")
    print(f"ladder_dnl_lsb = {alone.dnl_lsb:.5f}")


def lin_records(folder):
    """OUT and lad at every code, as lin's deck writes them in a run folder."""
    out = lin.read_records((folder / "lin.dat").read_text().splitlines())
    lad = lin.read_records((folder / "lad.dat").read_text().splitlines())
    if len(out) != lin.CODES or len(lad) != lin.CODES:
        raise lin.RecordError(f"{folder} holds fewer than {lin.CODES} codes")
    return out, lad


def subcircuits(text):
    """Each .subckt block of a netlist by name, as its lines."""
    blocks, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1].lower()
            blocks[name] = []
        if name is not None:
            blocks[name].append(line)
        if words and words[0].lower() == ".ends":
            name = None
    return blocks


def lin_run_at_hand(directory, header, netlist, probes):
    """lin's run of this corner and sample, if it has finished on the same header and cells and
    draws as this bench's operating points do.

    signoff gives no order between benches, so lin's run may not have ended yet; then this bench
    runs lin's deck itself and both reach the same records. signoff rewrites a deck and adds the
    cells that it reaches, so the check compares the header, every cell of this bench's netlist, and
    lad at the probe codes, which differs by hundreds of microvolts between two draws of the ladder.
    """
    run = directory.parent.parent / "lin" / directory.name
    try:
        deck = (run / "run.sp").read_text().splitlines()
        own_header = Path(header).read_text().splitlines()
        if deck[1:len(own_header)] != own_header[1:]:
            return None
        theirs = subcircuits((run / "cells.spice").read_text())
        ours = subcircuits(Path(netlist).read_text())
        if any(theirs.get(name) != lines for name, lines in ours.items()):
            return None
        out, lad = lin_records(run)
    except (OSError, lin.RecordError):
        return None
    if same_draw(lad, probes) > SAME_DRAW:
        return None
    return run, out, lad


def same_draw(lad, probes):
    """Largest difference of lad between a transient's record and the probe operating points."""
    return max(abs(lad[code] - probes[f"probe {code}"]["at_lad"]) for code in PROBE_CODES)


def transistor_records(directory, header, netlist, probes, head, circuit, control):
    """OUT and lad at every code from lin's transient of this sample: lin's own run, or this bench's."""
    found = lin_run_at_hand(directory, header, netlist, probes)
    if found:
        run, out, lad = found
        print(f"# transistor records from {run}")
        return out, lad
    print("# transistor records from this bench's run of lin's deck")
    run_ngspice(directory, "lin", transient_deck(head, circuit, control))
    try:
        return lin_records(directory)
    except (OSError, lin.RecordError) as error:
        raise BenchError(f"lin's deck wrote no usable records: {error}") from None


def model_from_blocks(probes, sweep_path, vref):
    """The model's prediction, from the ladder's operating points and the buffer's sweep only."""
    ladder = solve_ladder(probes, vref)
    buffer = buffer_from_sweep(sweep_path)
    return ladder, buffer, predict(ladder, buffer)


def agreement(prediction, transistor_out, vref):
    """Endpoint INL difference and the largest code-by-code INL difference, in LSB."""
    transistor = lin.linearity(transistor_out, vref)
    return (transistor, abs(prediction.inl_lsb - transistor.inl_lsb),
            code_by_code_error(prediction.inl, transistor.inl))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("model", "ladder"))
    args = parser.parse_args(argv)

    root = Path.cwd()
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model_bench: {missing} is not set", file=sys.stderr)
        return 1
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))

    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (directory / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))

    try:
        head, circuit, control = lin_circuit(root, header, netlist)
        output = "".join(run_ngspice(directory, f"probe_{code}", probe_deck(head, circuit, code))
                         for code in PROBE_CODES)
        probes = read_values(output)
        if args.mode == "ladder":
            print_ladder(solve_ladder(probes, vref))
            return 0

        run_ngspice(directory, "sweep", sweep_deck(head, circuit))
        ladder, buffer, model = model_from_blocks(probes, directory / "sweep.dat", vref)
        print_ladder(ladder)

        # Rejection and noise at mid-scale, without mismatch as the psrr and noise benches run. With
        # mismatch, an operating point at slow_cold can need gmin stepping, which this bench refuses.
        nominal = directory / "header_nominal.spice"
        nominal.write_text(Path(header).read_text().replace("_mismatch", ""))
        blocks = read_values(run_ngspice(directory, "ac", ac_deck(head.replace(header, str(nominal)), circuit)))
        rejection, noise = blocks.get("rejection", {}), blocks.get("noise", {})
        if "gain_100k" not in rejection or "gain_1m" not in rejection or "onoise_total" not in noise:
            raise BenchError("rejection or noise was not printed")
        ladder_noise = ladder_noise_at_out(directory, temperature)
        rest = math.sqrt(max(noise["onoise_total"] ** 2 - ladder_noise ** 2, 0.0))
        model_ladder_noise = thermal_noise_vrms(output_resistance(ladder, 128), temperature, *NOISE_BAND)

        # the transistor records are read only here, after the model is built
        out, lad = transistor_records(directory, header, netlist, probes, head, circuit, control)
        transistor, inl_error, code_error = agreement(model, out, vref)
        print(f"inl_lsb = {model.inl_lsb:.5f}")
        print(f"dnl_lsb = {model.dnl_lsb:.5f}")
        print(f"offset_lsb = {model.offset_lsb:.5f}")
        print(f"gain_error_lsb = {model.gain_error_lsb:.5f}")
        print(f"psrr_100k_db = {-rejection['gain_100k']:.3f}")
        print(f"psrr_1m_db = {-rejection['gain_1m']:.3f}")
        print(f"noise_uvrms = {math.hypot(model_ladder_noise, rest) * 1e6:.3f}")
        print(f"ladder_noise_uvrms = {model_ladder_noise * 1e6:.3f}")
        print(f"same_draw_uv = {same_draw(lad, probes) * 1e6:.3f}")
        print(f"transistor_inl_lsb = {transistor.inl_lsb:.5f}")
        print(f"transistor_dnl_lsb = {transistor.dnl_lsb:.5f}")
        print(f"inl_err_lsb = {inl_error:.5f}")
        print(f"inl_code_err_lsb = {code_error:.5f}")

        # the same comparison with the ladder's mismatch left out and doubled, which must read worse
        for label, factor in (("zeroed", 0.0), ("doubled", 2.0)):
            scaled = predict(ladder.scaled_mismatch(factor), buffer)
            print(f"inl_code_err_{label}_lsb = {code_by_code_error(scaled.inl, transistor.inl):.5f}")

        (directory / "model.json").write_text(json.dumps({
            "generated_by": "wesel/model_bench.py, from its own decks at this corner and sample",
            "corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED"),
            "temperature_c": temperature, "ladder": ladder.__dict__,
            "buffer": {"inputs": buffer.inputs.tolist(), "errors": buffer.errors.tolist()},
            "probes": {str(code): probes[f"probe {code}"] for code in PROBE_CODES},
            "transistor_out": [out[code] for code in range(lin.CODES)],
            "noise_rest_vrms": rest,
        }, indent=1))
    except (BenchError, lin.RecordError, lin.InvalidRun, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
