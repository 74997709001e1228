# draws the datasheet's curves into doc/ from a run's bench folders:
#   python3 doc/plots.py build/signoff/wesel/spec
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wesel import linearity as lin  # noqa: E402
from wesel.model import from_record, predict  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
DOC = Path(__file__).resolve().parent
SIZE = (6.4, 3.6)
TALL = (6.4, 4.8)


def table(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    return np.array([[float(field) for field in row] for row in rows if row[0][0] in "0123456789-+."])


def finish(figure, axes, name, which="major"):
    for axis in axes:
        axis.grid(alpha=0.3, which=which)
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=90)


def linearity(spec):
    record = spec / "model" / "tt_sample_1" / "model.json"
    ladder, buffer, transistor = from_record(json.loads(record.read_text()))
    model = predict(ladder, buffer)
    measured = lin.linearity(transistor, ladder.vref)
    codes = range(lin.FIRST_CODE, lin.LAST_CODE + 1)
    steps = range(lin.FIRST_CODE, lin.LAST_CODE)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=TALL, sharex=True)
    upper.plot(codes, [measured.inl[code] for code in codes], label="transistors")
    upper.plot(codes, [model.inl[code] for code in codes], "--", label="model")
    upper.set_ylabel("INL (LSB)")
    upper.legend(loc="upper right")
    lower.plot(steps, [measured.dnl[code] for code in steps], label="transistors")
    lower.plot(steps, [model.dnl[code] for code in steps], "--", label="model")
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    finish(figure, (upper, lower), "wesel_linearity.png")


def settling(spec):
    figure, (rise, fall) = plt.subplots(1, 2, figsize=(7.2, 3.6), sharey=True)
    for corner in CORNERS:
        data = table(spec / "settle" / corner / "settle.dat")
        for axis, change in ((rise, 2e-6), (fall, 7e-6)):
            window = (data[:, 0] >= change - 0.1e-6) & (data[:, 0] <= change + 1.2e-6)
            axis.plot((data[window, 0] - change) * 1e9, data[window, 1], label=corner)
    rise.set_title("code 0 to 255", fontsize=10)
    fall.set_title("code 255 to 0", fontsize=10)
    rise.set_ylabel("V(OUT) (V)")
    for axis in (rise, fall):
        axis.axvline(1000, color="grey", linestyle=":")
        axis.set_xlabel("time after the code change (ns)")
    rise.legend()
    finish(figure, (rise, fall), "wesel_settling.png")


def loop_gain(spec):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=TALL, sharex=True)
    for corner in CORNERS:
        data = table(spec / "stab" / corner / "loop_128.dat")
        gain.semilogx(data[:, 0], data[:, 1], label=corner)
        phase.semilogx(data[:, 0], data[:, -1], label=corner)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz), code 128, 5 pF")
    gain.legend()
    finish(figure, (gain, phase), "wesel_loop_gain.png", which="both")


def rejection(spec):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(spec / "psrr" / corner / "psrr.dat")
        axis.semilogx(data[:, 0], data[:, -1], label=corner)
    axis.axhline(36, color="grey", linestyle=":")
    axis.set_xlabel("frequency (Hz), code 128")
    axis.set_ylabel("rejection of VDDA (dB)")
    axis.legend()
    finish(figure, (axis,), "wesel_rejection.png", which="both")


def main():
    if len(sys.argv) != 2:
        print("usage: python3 doc/plots.py SPEC_FOLDER", file=sys.stderr)
        return 2
    spec = Path(sys.argv[1])
    for plot in (linearity, settling, loop_gain, rejection):
        plot(spec)
    return 0


if __name__ == "__main__":
    sys.exit(main())
