#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_ripple.py : supply rejection of each peaking-time code to a PNG
# ------------------------------------------------------------------------------
"""python3 tools/plot_ripple.py OUT.png LABEL=RIPPLE.txt [LABEL=RIPPLE.txt ...]"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from telcharge.measure import MeasureError  # noqa: E402
from telcharge.ripple import band_of, read_responses, worst  # noqa: E402

LIMIT = 0.1
AIM = 0.03


def parse(arguments):
    sweeps = []
    for argument in arguments:
        label, separator, path = argument.partition("=")
        if not separator or not label or not path:
            raise MeasureError(f"'{argument}' is not LABEL=RIPPLE.txt")
        sweeps.append((label, path))
    return sweeps


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    png, *rest = argv
    try:
        curves = []
        for label, path in parse(rest):
            frequency, responses = read_responses(path)
            peak, at = worst(frequency, responses["out"], band_of(frequency))
            curves.append((label, frequency, abs(responses["out"])))
            print(f"{label}: {peak:.4g} V/V at {at * 1e-3:.4g} kHz")
    except MeasureError as error:
        print(f"plot_ripple: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for label, frequency, magnitude in curves:
        axis.loglog(frequency, magnitude, linewidth=1.2, label=label)
    axis.axhline(LIMIT, color="black", linestyle="--", linewidth=0.8, label="limit")
    axis.axhline(AIM, color="grey", linestyle=":", linewidth=0.8, label="aim")
    axis.set_xlabel("ripple frequency (Hz)")
    axis.set_ylabel("output response to vdd (V/V)")
    axis.set_title("Supply rejection, sixteen pixels in step, typical corner")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
