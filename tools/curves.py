#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# curves.py : typical curves for the datasheet
# ------------------------------------------------------------------------------
"""Runs the modes and startup benches at tt through signoff sim, plots the
pulse in each peaking-time code and the bias cell's start-up to small PNGs in
doc/, and writes doc/curves.md with the commands, failures too.
Run from the project root: make curves
"""
import datetime
import subprocess
import sys
import time

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from variants import ROOT, commit_label, schematic_blocks

sys.path.insert(0, str(ROOT))
from telcharge.measure import MODE_CODES, MeasureError, need, read_values, read_wave  # noqa: E402

CORNER = "tt"
OUT = "build/records"
RAMPS = {"1u": "1 us ramp", "1m": "1 ms ramp"}
STARTUP_VIEW = 200e-6
SIZE = (6.4, 4.0)
DPI = 100


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def plot_codes(folder, path):
    """Output in each peaking-time code, one trace per code."""
    figure, axis = plt.subplots(figsize=SIZE)
    for code, label in MODE_CODES.items():
        wave = read_wave(folder / f"wave_{code}.txt", ["out"])
        axis.plot(wave["time"] * 1e6, wave["out"], linewidth=1, label=f"code {code} ({label[:-2]} us)")
    axis.set_xlim(8, 35)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("out (V)")
    axis.set_title("20000 e-, 3 pF, 50 pA, typical corner", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_startup(folders, path):
    """Bias unit currents above, vref and vgf below, one column per ramp, to
    200 us after the ramp."""
    figure, axes = plt.subplots(2, len(folders), figsize=SIZE, sharey="row", squeeze=False)
    for column, (label, folder) in enumerate(folders.items()):
        values = read_values(folder / "values.txt")
        ramp_end = need(values, "t_ramp_end")
        unit = max(need(values, "op_unit_n"), need(values, "op_unit_p"))
        wave = read_wave(folder / "wave.txt", ["unit_n", "unit_p", "vref", "vgf"])
        t = wave["time"] * 1e6
        top, bottom = axes[0][column], axes[1][column]
        top.plot(t, wave["unit_n"] * 1e6, linewidth=1, label="NMOS unit")
        top.plot(t, wave["unit_p"] * 1e6, linewidth=1, label="PMOS unit")
        bottom.plot(t, wave["vref"], linewidth=1, label="vref")
        bottom.plot(t, wave["vgf"], linewidth=1, label="vgf")
        for axis in (top, bottom):
            axis.axvline(ramp_end * 1e6, color="gray", linestyle="--", linewidth=0.6)
            axis.set_xlim(0, (ramp_end + STARTUP_VIEW) * 1e6)
            axis.grid(True, linewidth=0.3)
            axis.locator_params(axis="x", nbins=5)
        # The PMOS reader sits on a fixed supply and conducts fully while vbp
        # is still low, so its current is cut at twice the operating point.
        top.set_ylim(0, 2 * unit * 1e6)
        top.set_title(label, fontsize=10)
        bottom.set_xlabel("time (us)")
    axes[0][0].set_ylabel("current (uA)")
    axes[1][0].set_ylabel("voltage (V)")
    axes[0][-1].legend(fontsize=7, loc="lower right")
    axes[1][-1].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def simulate(bench, out, *options):
    """signoff sim of one bench at tt, as a section of the page's text."""
    command = ["signoff", "sim", "signoff/telcharge.toml", bench, "--corner", CORNER, "--out", out, *options]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    text = result.stdout + result.stderr
    print(text, flush=True)
    try:
        views = f"these blocks ran from their schematics: {', '.join(schematic_blocks(text))}"
        failed = result.returncode != 0
    except ValueError as error:
        views, failed = f"the views are not known ({error})", True
    lines = [line for line in text.splitlines() if line.startswith((f"{bench} ", "row "))]
    words = f"signoff sim exited with {result.returncode} after {minutes:.1f} min, and {views}."
    return ["```", " ".join(command), *lines, "```", "", words], failed


def drawn(name, path, draw):
    """The plot's line of the page; a plot that fails is recorded, not raised."""
    try:
        draw()
    except (MeasureError, OSError) as error:
        return [f"The plot failed: {error}."], True
    return [f"![{name}]({path.name})"], False


def main():
    commit = commit_label()
    codes_png, startup_png = ROOT / "doc" / "codes_tt.png", ROOT / "doc" / "startup_tt.png"

    codes, codes_failed = simulate("modes", f"{OUT}/modes")
    folder = ROOT / OUT / "modes" / "spec" / "modes" / CORNER
    codes_plot, codes_plot_failed = drawn("pulse in each code", codes_png, lambda: plot_codes(folder, codes_png))

    startup, startup_failed = simulate("startup", f"{OUT}/startup", "--at", f"ramp={','.join(RAMPS)}", "-j", "2")
    folders = {label: ROOT / OUT / "startup" / "spec" / "startup" / f"{CORNER}_ramp_{ramp}"
               for ramp, label in RAMPS.items()}
    startup_plot, startup_plot_failed = drawn("start-up", startup_png, lambda: plot_startup(folders, startup_png))

    lines = [
        "# Typical curves", "",
        f"Written by tools/curves.py (`make curves`) on {datetime.date.today()}, from the commit {commit}. "
        "Each section gives the command that was run and every result and row line that signoff printed for it.", "",
        "## 1. Pulse in each peaking-time code", "",
        "The modes bench injects 20000 e- at 50 pA in each of the four codes at tt. The plot shows the output "
        "of each run against time.", "", *codes, "", *codes_plot, "",
        "## 2. Start-up of the bias cell", "",
        "The startup bench ramps the supply from 0 V to 3.3 V in 1 us and in 1 ms at tt and records the "
        "currents of an NMOS and a PMOS unit device on the bias lines, vref and vgf. The dashed line marks the "
        "end of the ramp. The PMOS unit's source sits on a fixed supply, so it conducts fully while vbp is still "
        "low early in the ramp, and the plot cuts the currents at twice their operating point. The --at option "
        "replaces the rows' own ramps, so the row lines below judge the 1 us and 1 ms ramps.", "", *startup, "", *startup_plot,
    ]
    (ROOT / "doc" / "curves.md").write_text("\n".join(lines) + "\n")
    return 1 if codes_failed or codes_plot_failed or startup_failed or startup_plot_failed else 0


if __name__ == "__main__":
    sys.exit(main())
