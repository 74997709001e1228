"""Linearity yield over drawn ladders, from the unit spread that the model bench's runs give."""

import argparse
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from wesel import model10
from wesel.linearity import InvalidRun, RecordError
from wesel.model import BITS, from_record, predict

INL_LIMIT = 1.0
DNL_LIMIT = 0.5


def corner_runs(folder):
    """model.json of every sample, grouped by corner."""
    runs = {}
    for path in sorted(Path(folder).glob("*/model.json")):
        data = json.loads(path.read_text())
        corner = data.get("corner")
        if not corner:
            raise ValueError(f"{path} names no corner")
        runs.setdefault(corner, []).append(data)
    if not runs:
        raise ValueError(f"no model.json under {folder}")
    return runs


def unit_spread(ladders):
    """Pooled relative sigma of the units, each sample about its own mean."""
    deviations = []
    for ladder in ladders:
        units = ladder.units()
        deviations.extend(units / units.mean() - 1)
    if len(deviations) < 20:
        raise ValueError("too few units to estimate their spread")
    return float(np.std(deviations, ddof=len(ladders)))


def draw(ladder, sigma, generator):
    mean = ladder.units().mean()

    def units(count):
        return list(mean * (1 + sigma * generator.standard_normal(count)))

    return replace(ladder, upper=units(BITS + 1), lower=units(BITS + 1), arms=units(BITS - 1))


def segmented_spread(sigma):
    # Wesel10's unit has twice the area of Wesel's at the same resistance, so by Pelgrom's law its
    # sigma is Wesel's pooled sigma over sqrt(2)
    return sigma / math.sqrt(2)


def draw_segmented(ladder, sigma, generator):
    units = ladder.units()
    return ladder.with_units(units.mean() * (1 + sigma * generator.standard_normal(units.size)))


def corner_yield(runs, draws, generator, bits=8):
    ladders, buffers = [], []
    for data in runs:
        ladder, buffer, _ = from_record(data)
        ladders.append(ladder)
        buffers.append(buffer)
    sigma = unit_spread(ladders)
    if bits == 10:
        sigma = segmented_spread(sigma)
    return {"samples": len(runs), **spread_yield(ladders[0], buffers, sigma, draws, generator, bits)}


def spread_yield(ladder, buffers, sigma, draws, generator, bits=8):
    """Figures over ladders drawn at one unit sigma, with the switches and reference of a Wesel ladder
    and each buffer in turn (none if the list is empty)."""
    segmented = model10.from_wesel(ladder) if bits == 10 else None
    inl, dnl = [], []
    for index in range(draws):
        buffer = buffers[index % len(buffers)] if buffers else None
        if segmented is None:
            result = predict(draw(ladder, sigma, generator), buffer)
        else:
            result = model10.predict(draw_segmented(segmented, sigma, generator), buffer)
        inl.append(result.inl_lsb)
        dnl.append(result.dnl_lsb)
    inl, dnl = np.array(inl), np.array(dnl)
    return {
        "unit_sigma_pct": 100 * sigma,
        "inl_median": float(np.median(inl)), "inl_worst": float(inl.max()),
        "dnl_median": float(np.median(dnl)), "dnl_worst": float(dnl.max()),
        "yield": float(np.mean((inl <= INL_LIMIT) & (dnl <= DNL_LIMIT))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the model bench's run folders, one a corner and sample")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--bits", type=int, choices=(8, 10), default=8,
                        help="10 draws Wesel10's segmented ladder from Wesel's runs")
    args = parser.parse_args(argv)

    generator = np.random.default_rng(args.seed)
    try:
        runs = corner_runs(args.folder)
        print("| corner | samples | unit sigma | INL median | INL worst | DNL median | DNL worst | yield |")
        print("|---|---|---|---|---|---|---|---|")
        for corner, corner_data in runs.items():
            result = corner_yield(corner_data, args.draws, generator, args.bits)
            print(f"| {corner} | {result['samples']} | {result['unit_sigma_pct']:.4f}% "
                  f"| {result['inl_median']:.3f} | {result['inl_worst']:.3f} "
                  f"| {result['dnl_median']:.3f} | {result['dnl_worst']:.3f} "
                  f"| {100 * result['yield']:.1f}% |")
    except (OSError, ValueError, KeyError, RecordError, InvalidRun) as error:
        print(f"ladder_yield: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
