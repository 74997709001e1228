"""Model bench: transistor decks with lin's netlist feed the model, which is judged against lin's INL."""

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
PROBE_CODES = (85, 170)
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


def unit_names():
    upper = [f"xr{leg}a" for leg in legs()]
    lower = [f"xr{leg}b" for leg in legs()]
    arms = [f"xra{arm}" for arm in range(BITS - 1)]
    return upper, lower, arms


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
    """lin's circuit with each code bit held at the level of code_value."""
    lines = []
    for line in circuit.splitlines():
        match = re.match(r"^vc(\d) (c\d) 0 pulse", line)
        if match:
            bit = int(match.group(1))
            line = (f"vc{bit} {match.group(2)} 0 "
                    f"{{vddd*(floor(code_value/{2**bit})-2*floor(code_value/{2**(bit + 1)}))}}")
        lines.append(line)
    return "\n".join(lines)


def unit_keys():
    upper, lower, arms = unit_names()
    return [f"@n.{LADDER}.{unit}.nr1[r_dc]" for unit in upper + lower + arms]


def node_names():
    """Named copies of the leg and rail voltages, so that both decks print the same names."""
    names = {"at_vrefh": "v(vrefh)", "at_vrefl": "v(vrefl)"}
    for leg in legs():
        names[f"at_mid{leg}"] = f"v({LADDER}.mid{leg})"
        names[f"at_leg{leg}"] = f"v({LADDER}.leg{leg})"
    return names


def printed(names):
    return ["print " + " ".join(names[start:start + 8]) for start in range(0, len(names), 8)]


def with_code(circuit, code):
    fixed, count = re.subn(r"(?m)^\.param code_value = \S+", f".param code_value = {code}", circuit)
    if count != 1:
        raise BenchError("lin's circuit does not set code_value once")
    return fixed


def probe_deck(head, circuit, code):
    """An operating point at one code, for the ladder without mismatch."""
    lines = [".control", "op", f"echo probe {code}"]
    lines += [f"let {name} = {vector}" for name, vector in node_names().items()]
    lines += printed(list(node_names()) + unit_keys())
    lines += [".endc", ".end"]
    return head + with_code(static_circuit(circuit), code) + "\n".join(lines) + "\n"


def transient_deck(head, circuit, control):
    """lin's own deck, which also reads the legs at the probe codes and lad at every code, at the end of
    each of lin's holds."""
    nodes = " ".join(vector for vector in node_names().values() if "xladder" in vector)
    control, count = re.subn(r"(?m)^tran ", f"save {nodes}\ntran ", control, count=1)
    body, _, tail = control.rpartition(".endc")
    if count != 1 or not tail.strip().startswith(".end"):
        raise BenchError("lin's control section has no single tran or no closing .endc")
    lines = ["echo units"] + printed(unit_keys())
    for code in PROBE_CODES:
        lines += [f"echo probe {code}", f"let at_time = {code + 0.98:g} * hold"]
        lines += [f"meas tran {name} find {vector} at = $&at_time" for name, vector in node_names().items()]
        lines += printed(list(node_names()))
    lines += [
        'echo "# code lad" > lad.dat',
        "let code = 0",
        "while code < 256",
        "  let at_time = (code + 0.98) * hold",
        "  meas tran lad_value find v(xdut.xloop.lad) at = $&at_time",
        '  echo "$&code $&lad_value" >> lad.dat',
        "  let code = code + 1",
        "end",
    ]
    return head + circuit + body + "\n".join(lines) + "\n.endc\n.end\n"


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
        "wrdata impedance.dat v(xdut.xloop.lad) v(out)",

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
    for pattern in ("Error", "error:", "singular matrix", "gmin stepping", "source stepping"):
        if pattern in result.stdout or pattern in result.stderr:
            raise BenchError(f"ngspice {name}.sp: '{pattern}' in its log")
    return result.stdout


def read_values(text):
    """Blocks of 'name = value' lines, keyed by the echo line that opens each block."""
    blocks = {"start": {}}
    current = blocks["start"]
    for line in text.splitlines():
        line = line.strip()
        if re.match(r"^(probe \d+|units|rejection|noise)$", line):
            current = blocks.setdefault(line, {})
            continue
        match = re.match(r"^(\S+)\s+=\s+(\S+)$", line)
        if match:
            try:
                current[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable value in {line!r}") from None
    return blocks


def ladder_from_probes(blocks):
    """Unit resistances from the operating point, and each switch from its leg's drop and current."""
    upper, lower, arms = unit_names()
    resistance = {}
    for name, values in blocks.items():
        if name == "units" or name.startswith("probe "):
            for unit, key in zip(upper + lower + arms, unit_keys()):
                if key.lower() in values:
                    resistance.setdefault(unit, []).append(values[key.lower()])
    missing = [unit for unit in upper + lower + arms if unit not in resistance]
    if missing:
        raise BenchError(f"no resistance printed for {', '.join(missing)}")

    def ohms(unit):
        return float(np.mean(resistance[unit]))

    switch_high = [math.nan] * (BITS + 1)
    switch_low = [[] for _ in range(BITS + 1)]
    for code in PROBE_CODES:
        values = blocks.get(f"probe {code}")
        if not values:
            raise BenchError(f"no operating point printed at code {code}")

        def get(name):
            if name not in values:
                raise BenchError(f"{name} missing at code {code}")
            return values[name]

        for index, leg in enumerate(legs()):
            end, mid = get(f"at_leg{leg}"), get(f"at_mid{leg}")
            current = (end - mid) / ohms(f"xr{leg}b")
            if abs(current) < 1e-9:
                raise BenchError(f"no current in leg {leg} at code {code}")
            high = leg != "t" and code >> index & 1
            rail = get("at_vrefh") if high else get("at_vrefl")
            if high:
                switch_high[index] = (rail - end) / current
            else:
                switch_low[index].append((rail - end) / current)

    # the terminating leg never switches high, so its high switch takes the bit legs' mean
    switch_high[BITS] = float(np.mean(switch_high[:BITS]))
    return Ladder(upper=[ohms(name) for name in upper], lower=[ohms(name) for name in lower],
                  arms=[ohms(name) for name in arms], switch_high=switch_high,
                  switch_low=[float(np.mean(values)) for values in switch_low],
                  vref=float(os.environ.get("SIGNOFF_VREF", "1.2")))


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


def buffer_from_records(out, lad):
    """V(OUT) - V(lad) against V(lad), read at the end of every code's hold."""
    codes = sorted(set(out) & set(lad))
    if len(codes) < lin.CODES:
        raise BenchError(f"lad read at {len(codes)} codes, not {lin.CODES}")
    inputs = np.array([lad[code] for code in codes])
    return Buffer(inputs=inputs, errors=np.array([out[code] for code in codes]) - inputs)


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

    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (directory / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))

    try:
        head, circuit, control = lin_circuit(root, header, netlist)
        if args.mode == "ladder":
            output = "".join(run_ngspice(directory, f"probe_{code}", probe_deck(head, circuit, code))
                             for code in PROBE_CODES)
            ladder = ladder_from_probes(read_values(output))
            print_ladder(ladder)
            return 0

        # lin's transient, read for the model as well
        blocks = read_values(run_ngspice(directory, "lin", transient_deck(head, circuit, control)))
        unit = blocks["start"].get("unit_r7a_ohm")
        if unit is None:
            raise BenchError("lin's deck did not print the named unit")
        print(f"unit_r7a_ohm = {unit:.10g}")
        ladder = ladder_from_probes(blocks)
        print_ladder(ladder)
        out = lin.read_records((directory / "lin.dat").read_text().splitlines())
        lad = lin.read_records((directory / "lad.dat").read_text().splitlines())
        buffer = buffer_from_records(out, lad)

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

        model = predict(ladder, buffer)
        transistor = lin.linearity(out, ladder.vref)
        print(f"inl_lsb = {model.inl_lsb:.5f}")
        print(f"dnl_lsb = {model.dnl_lsb:.5f}")
        print(f"offset_lsb = {model.offset_lsb:.5f}")
        print(f"gain_error_lsb = {model.gain_error_lsb:.5f}")
        print(f"psrr_100k_db = {-rejection['gain_100k']:.3f}")
        print(f"psrr_1m_db = {-rejection['gain_1m']:.3f}")
        print(f"noise_uvrms = {math.hypot(model_ladder_noise, rest) * 1e6:.3f}")
        print(f"ladder_noise_uvrms = {model_ladder_noise * 1e6:.3f}")
        print(f"transistor_inl_lsb = {transistor.inl_lsb:.5f}")
        print(f"transistor_dnl_lsb = {transistor.dnl_lsb:.5f}")
        print(f"inl_err_lsb = {abs(model.inl_lsb - transistor.inl_lsb):.5f}")
        print(f"inl_code_err_lsb = {code_by_code_error(model.inl, transistor.inl):.5f}")

        # the same comparison with the ladder's mismatch left out and doubled, which must read worse
        for label, factor in (("zeroed", 0.0), ("doubled", 2.0)):
            scaled = predict(ladder.scaled_mismatch(factor), buffer)
            print(f"inl_code_err_{label}_lsb = {code_by_code_error(scaled.inl, transistor.inl):.5f}")

        (directory / "model.json").write_text(json.dumps({
            "generated_by": "wesel/model_bench.py, from its own decks at this corner and sample",
            "corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED"),
            "temperature_c": temperature, "ladder": ladder.__dict__,
            "buffer": {"inputs": buffer.inputs.tolist(), "errors": buffer.errors.tolist()},
            "transistor_out": [out[code] for code in range(lin.CODES)],
            "noise_rest_vrms": rest,
        }, indent=1))
    except (BenchError, lin.RecordError, lin.InvalidRun, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
