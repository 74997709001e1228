"""Settling of OUT after each code edge of the settle bench."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

VREF = 1.2
LSB = VREF / 256
COARSE_BAND = 0.5 * LSB
# half an LSB of the 10-bit variant
FINE_BAND = VREF / 2048
STILL_WINDOW = 1e-6
# edges of different bits closer than this are one code change
EDGE_GROUP = 100e-9

OUTPUT = "v(out)"
# bits 6 to 2 share one source in the bench
BIT_WEIGHTS = {"v(c7)": 128, "v(c6)": 124, "v(c1)": 2, "v(c0)": 1}


@dataclass(frozen=True)
class Width:
    lsb: float
    full_code: int
    weights: dict
    fine_band: float = None

    @property
    def coarse_band(self):
        return 0.5 * self.lsb

    @property
    def still_limit(self):
        return 0.05 * self.lsb


# every leg line of Wesel10 (c13 to c7) is worth 128 codes, whichever leg it turns on
LEG_WEIGHTS = {f"v(c{line})": 128 for line in range(13, 6, -1)}
LOW_WEIGHTS = {f"v(c{bit})": 2**bit for bit in range(6, -1, -1)}

WIDTHS = {
    8: Width(lsb=LSB, full_code=255, weights=BIT_WEIGHTS, fine_band=FINE_BAND),
    10: Width(lsb=VREF / 1024, full_code=1023, weights={**LEG_WEIGHTS, **LOW_WEIGHTS}),
}


class WaveformError(ValueError):
    pass


class InvalidRun(ValueError):
    pass


@dataclass
class Edge:
    time: float
    start: int
    end: int
    level: float
    coarse_s: float
    fine_s: float
    overshoot_v: float
    full_code: int = 255
    delay_s: float = math.nan
    slew_s: float = math.nan

    @property
    def full_scale(self):
        return {self.start, self.end} == {0, self.full_code}

    @property
    def touches_zero(self):
        return 0 in (self.start, self.end)


def read_waveform(lines, output=OUTPUT, width=WIDTHS[8]):
    """Columns by name from wrdata with one time scale and vector names."""
    rows = []
    names = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if names is None:
            names = fields
            continue
        if len(fields) != len(names):
            raise WaveformError(f"line {number}: {len(fields)} columns, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"line {number}: not a number in {line.strip()!r}") from None
    if names is None or len(rows) < 2:
        raise WaveformError("no waveform")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    missing = [name for name in [output, *width.weights] if name not in columns]
    if missing:
        raise WaveformError(f"missing vectors: {', '.join(missing)}")
    # an 8-bit read of Wesel10's lines would find wrong codes and still print figures
    foreign = [name for name in names if re.fullmatch(r"v\(c\d+\)", name) and name not in width.weights]
    if foreign:
        raise WaveformError(f"code lines of another width: {', '.join(foreign)}")
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError("time does not increase")
    return time, columns


def codes_of(columns, weights=BIT_WEIGHTS):
    high = max(max(columns[name]) for name in weights)
    if high < 0.5:
        raise WaveformError(f"bit sources never rise above {high:.3f} V")
    threshold = high / 2
    count = len(next(iter(columns.values())))
    return [
        sum(weight for name, weight in weights.items() if columns[name][index] > threshold)
        for index in range(count)
    ]


def find_edges(time, codes):
    """(index, time) of each code change, the first sample that shows it."""
    edges = []
    for index in range(1, len(codes)):
        if codes[index] == codes[index - 1]:
            continue
        if edges and time[index] - edges[-1][1] < EDGE_GROUP:
            continue
        edges.append((index, time[index]))
    return edges


def last_outside(time, values, level, band, first, last):
    """Time after which values stay within band of level, interpolated between samples."""
    outside = [index for index in range(first, last + 1) if abs(values[index] - level) > band]
    if not outside:
        return time[first]
    index = outside[-1]
    if index == last:
        return time[last]
    before = abs(values[index] - level) - band
    after = abs(values[index + 1] - level) - band
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def first_reach(time, values, target, rising, first, last):
    for index in range(first, last + 1):
        if (values[index] >= target) if rising else (values[index] <= target):
            return time[index]
    return math.nan


def measure(time, columns, output=OUTPUT, width=WIDTHS[8]):
    out = columns[output]
    codes = codes_of(columns, width.weights)
    starts = find_edges(time, codes)
    if not starts:
        raise WaveformError("the code never changes")
    edges = []
    for number, (first, edge_time) in enumerate(starts):
        last = starts[number + 1][0] - 1 if number + 1 < len(starts) else len(time) - 1
        start, end = codes[first - 1], codes[last]
        if any(code != end for code in codes[first:last + 1]):
            raise WaveformError(f"code edge at {edge_time * 1e6:.3f} us is not one clean change")
        if time[last] - edge_time < 2 * STILL_WINDOW:
            raise InvalidRun(f"hold after {start} to {end} is shorter than {2 * STILL_WINDOW * 1e6:g} us")

        level = out[last]
        still = [out[index] for index in range(first, last + 1) if time[index] >= time[last] - STILL_WINDOW]
        movement = max(still) - min(still)
        if movement > width.still_limit:
            raise InvalidRun(
                f"{output} still moves by {movement / width.lsb:.3f} LSB over the last microsecond after {start} to {end}"
            )

        rising = end > start
        window = out[first:last + 1]
        overshoot = (max(window) - level) if rising else (level - min(window))
        fine = last_outside(time, out, level, width.fine_band, first, last) if width.fine_band else math.nan
        edge = Edge(
            time=edge_time,
            start=start,
            end=end,
            level=level,
            coarse_s=last_outside(time, out, level, width.coarse_band, first, last) - edge_time,
            fine_s=fine - edge_time,
            overshoot_v=overshoot,
            full_code=width.full_code,
        )
        if edge.full_scale:
            initial = out[first - 1]
            step = level - initial
            moved = first_reach(time, out, initial + math.copysign(width.lsb, step), rising, first, last)
            slewed = first_reach(time, out, initial + 0.9 * step, rising, first, last)
            edge.delay_s = moved - edge_time
            edge.slew_s = slewed - moved
        edges.append(edge)
    return edges


def figures(edges, width=WIDTHS[8]):
    full = [edge for edge in edges if edge.full_scale]
    if {(edge.start, edge.end) for edge in full} != {(0, width.full_code), (width.full_code, 0)}:
        raise WaveformError("the full-scale rise and fall are not both in the run")
    zero = [edge for edge in edges if edge.touches_zero]
    results = {
        "settle_ns": max(edge.coarse_s for edge in full) * 1e9,
        "settle_code0_ns": max(edge.coarse_s for edge in zero) * 1e9,
    }
    if width.fine_band:
        results["settle_fine_ns"] = max(edge.fine_s for edge in edges) * 1e9
    results["overshoot_mv"] = max(edge.overshoot_v for edge in full) * 1e3
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="wrdata file of the settle bench, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--output", default=OUTPUT, help="vector that settles (default v(out))")
    parser.add_argument("--bits", type=int, choices=sorted(WIDTHS), default=8)
    args = parser.parse_args(argv)
    width = WIDTHS[args.bits]

    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.waveform)
    try:
        with open(path) as handle:
            time, columns = read_waveform(handle, args.output, width)
        edges = measure(time, columns, args.output, width)
        results = figures(edges, width)
    except (OSError, WaveformError, InvalidRun) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    for edge in edges:
        if width.fine_band:
            bands = f"{edge.coarse_s * 1e9:.1f} ns to 0.5 LSB, {edge.fine_s * 1e9:.1f} ns to 0.586 mV"
        else:
            bands = f"{edge.coarse_s * 1e9:.1f} ns to 0.5 LSB ({width.coarse_band * 1e3:.3f} mV)"
        line = (
            f"edge {edge.start} to {edge.end} at {edge.time * 1e6:.3f} us: final {edge.level * 1e3:.3f} mV, "
            f"{bands}, overshoot {edge.overshoot_v * 1e3:.3f} mV"
        )
        if edge.full_scale:
            line += f", delay {edge.delay_s * 1e9:.1f} ns, slew {edge.slew_s * 1e9:.1f} ns"
        print(line)
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
