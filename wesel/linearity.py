"""Endpoint-fit linearity of a DAC transfer read from code and voltage records."""

import argparse
import os
import sys
from dataclasses import dataclass, field

FIRST_CODE = 3
LAST_CODE = 252
CODES = 256

# codes and fitted span by width, the same voltages at both
WIDTHS = {8: (CODES, FIRST_CODE, LAST_CODE), 10: (1024, 12, 1008)}


class RecordError(ValueError):
    pass


class InvalidRun(ValueError):
    pass


@dataclass
class Linearity:
    inl_lsb: float
    dnl_lsb: float
    offset_lsb: float
    gain_error_lsb: float
    lsb_v: float
    worst_inl_code: int
    worst_dnl_code: int
    inl: dict = field(repr=False)
    dnl: dict = field(repr=False)


def read_records(lines, bits=8):
    codes = WIDTHS[bits][0]
    records = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise RecordError(f"line {number}: expected a code and a voltage, got {line.strip()!r}")
        try:
            code = int(fields[0])
            volts = float(fields[1])
        except ValueError:
            raise RecordError(f"line {number}: unreadable record {line.strip()!r}") from None
        if not 0 <= code < codes or volts != volts:
            raise RecordError(f"line {number}: code or voltage out of range in {line.strip()!r}")
        if code in records:
            raise RecordError(f"line {number}: code {code} appears twice")
        records[code] = volts
    return records


def fitted_span(bits, first, last):
    codes, default_first, default_last = WIDTHS[bits]
    return (codes, default_first if first is None else first, default_last if last is None else last)


def endpoint_line(records, vref, first=None, last=None, bits=8):
    codes, first, last = fitted_span(bits, first, last)
    for code in (first, last):
        if code not in records:
            raise RecordError(f"code {code} is missing")

    # a falling or shrunken transfer also lies on its own line, so judge the span first
    span = records[last] - records[first]
    ideal_span = (last - first) * vref / codes
    if not 0.9 * ideal_span <= span <= 1.1 * ideal_span:
        raise InvalidRun(f"V({last}) - V({first}) = {span:.6g} V, outside 10% of {ideal_span:.6g} V")
    return records[first], span / (last - first)


def endpoint_error(records, vref, first=None, last=None, bits=8):
    _, first, _ = fitted_span(bits, first, last)
    start, lsb = endpoint_line(records, vref, first, last, bits)
    return max(abs(volts - start - (code - first) * lsb) / lsb for code, volts in records.items())


def linearity(records, vref, first=None, last=None, bits=8):
    codes, first, last = fitted_span(bits, first, last)
    missing = [code for code in range(first, last + 1) if code not in records]
    if missing:
        raise RecordError(f"codes missing: {missing[:8]}")
    start, lsb = endpoint_line(records, vref, first, last, bits)

    inl = {code: (records[code] - start - (code - first) * lsb) / lsb for code in range(first, last + 1)}
    dnl = {code: (records[code + 1] - records[code]) / lsb - 1 for code in range(first, last)}
    worst_inl = max(inl, key=lambda code: abs(inl[code]))
    worst_dnl = max(dnl, key=lambda code: abs(dnl[code]))

    ideal_lsb = vref / codes
    return Linearity(
        inl_lsb=abs(inl[worst_inl]),
        dnl_lsb=abs(dnl[worst_dnl]),
        offset_lsb=(start - first * lsb) / ideal_lsb,
        gain_error_lsb=(lsb / ideal_lsb - 1) * codes,
        lsb_v=lsb,
        worst_inl_code=worst_inl,
        worst_dnl_code=worst_dnl,
        inl=inl,
        dnl=dnl,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("lin", "func"))
    parser.add_argument("records", help="file of 'code volts' lines, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--vref", type=float, default=1.2)
    parser.add_argument("--bits", type=int, choices=sorted(WIDTHS), default=8)
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.records)
    try:
        with open(path) as handle:
            records = read_records(handle, args.bits)
        if args.mode == "lin":
            result = linearity(records, args.vref, bits=args.bits)
            print(f"inl_lsb = {result.inl_lsb:.5f}")
            print(f"dnl_lsb = {result.dnl_lsb:.5f}")
            print(f"offset_lsb = {result.offset_lsb:.5f}")
            print(f"gain_error_lsb = {result.gain_error_lsb:.5f}")
            print(f"worst_inl_code = {result.worst_inl_code}")
            print(f"worst_dnl_code = {result.worst_dnl_code}")
        else:
            print(f"err_lsb = {endpoint_error(records, args.vref, bits=args.bits):.5f}")
    except (OSError, RecordError, InvalidRun) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
