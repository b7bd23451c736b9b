#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_ripple.py : plots the ripple bench's supply rejection to a PNG
# ------------------------------------------------------------------------------
"""python3 tools/plot_ripple.py RIPPLE.txt OUT.png"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from telcharge.measure import MeasureError  # noqa: E402
from telcharge.ripple import read_responses  # noqa: E402

LABELS = {"out": "output", "csa": "CSA output", "pz": "pole-zero output"}
LIMIT = 0.1


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    sweep, png = argv
    try:
        frequency, responses = read_responses(sweep)
    except MeasureError as error:
        print(f"plot_ripple: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for name, label in LABELS.items():
        axis.loglog(frequency, abs(responses[name]), linewidth=1.2, label=label)
    axis.axhline(LIMIT, color="black", linestyle="--", linewidth=0.8, label="output limit")
    axis.set_xlabel("ripple frequency (Hz)")
    axis.set_ylabel("response to vdd (V/V)")
    axis.set_title("Supply rejection of a lone channel, typical corner")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
