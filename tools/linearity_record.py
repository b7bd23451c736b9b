#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# linearity_record.py : 40-charge linearity record at tt
# ------------------------------------------------------------------------------
"""Runs benches/linearity_long.sp through signoff sim at tt, at 50 pA and 1 nA,
with the configuration of the channel, and writes doc/linearity.md and
doc/inl_tt.png, failures too. Run from the project root: make linearity-record
"""
import datetime
import math
import re
import subprocess
import sys
import time

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from variants import ROOT, commit_label, core_view

sys.path.insert(0, str(ROOT))
from telcharge.measure import ELECTRON, MeasureError, bench_linearity, event_train  # noqa: E402

BENCH = "linearity_long"
CORNER = "tt"
LEAKAGES = ["50p", "1n"]
LEAKAGE_NAMES = {"50p": "50 pA", "1n": "1 nA"}
CONFIG = "build/records/linearity.toml"
OUT = "build/records/linearity"
PAGE = ROOT / "doc" / "linearity.md"
PLOT = ROOT / "doc" / "inl_tt.png"

CONFIG_TEXT = f"""\
include = "signoff/telcharge.toml"

[[bench]]
name = "{BENCH}"
deck = "benches/{BENCH}.sp"
post = "python3 -m telcharge.measure linearity"
minutes = 120
"""
COMMAND = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--at", f"il={','.join(LEAKAGES)}",
           "-j", "2", "--out", OUT]


# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------
def run_figures(text, bench, corner, leakage):
    """Figures that signoff sim printed for one run, or MeasureError with the line it gave."""
    prefix = f"{bench} {corner} il={leakage}:"
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise MeasureError(f"signoff printed {len(lines)} result lines for {prefix[:-1]}")
    # signoff cuts a long list short with "and N more"
    listed = re.sub(r" and \d+ more$", "", lines[0][len(prefix):])
    figures = {}
    for item in listed.split(","):
        name, equals, value = item.strip().partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"{prefix[:-1]}: {item.strip()!r}") from None
        if not equals or not re.match(r"^\w+$", name):
            raise MeasureError(f"{prefix[:-1]}: {item.strip()!r} is not a figure")
    for name in ("inl_pct", "gain_mv_fc"):
        if name not in figures:
            raise MeasureError(f"{prefix[:-1]}: no {name}")
    return figures


def events(folder, printed):
    """Charge (e-), peak (mV) and residual (% of full scale) of each event.
    signoff prints only the first residuals, so the linearity measurement is
    run again on the run's folder and must agree with what signoff printed."""
    figures = bench_linearity(folder, [])
    for name in ("inl_pct", "gain_mv_fc"):
        if not math.isclose(figures[name], printed[name], rel_tol=2e-4):
            raise MeasureError(f"{folder}: {name} = {figures[name]:.6g}, signoff printed {printed[name]:.6g}")
    charges, amplitudes, _, _ = event_train(folder)
    residuals = [figures[f"dev_{index}_pct"] for index in range(1, charges.size + 1)]
    return [(charge / ELECTRON, amplitude * 1e3, residual)
            for charge, amplitude, residual in zip(charges, amplitudes, residuals)]


def failure_reason(text, code, folder):
    lines = [line for line in text.splitlines() if re.search(r"error|fail|not measured|time", line, re.I)]
    log = folder / "run.log"
    if log.is_file():
        lines += [f"run.log: {line}" for line in log.read_text(errors="replace").splitlines()[-5:]]
    return [f"signoff sim exited with {code}", *lines[:12]]


# ------------------------------------------------------------------------------
# Writing the record
# ------------------------------------------------------------------------------
def plot(results, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for leakage, (figures, rows) in results.items():
        if rows:
            axis.plot([charge / 1e3 for charge, _, _ in rows], [residual for _, _, residual in rows],
                      marker="o", markersize=3, linewidth=1,
                      label=f"{LEAKAGE_NAMES[leakage]}, INL {figures['inl_pct']:.3f} %")
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("injected charge (ke-)")
    axis.set_ylabel("residual (% of full scale)")
    axis.set_title("Residual from the fit through zero, 2 us code, typical corner", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def page(results, failures, core, commit, minutes):
    command = " ".join(COMMAND)
    lines = [
        "# Linearity over 40 charges", "",
        f"Written by tools/linearity_record.py (`make linearity-record`) on {datetime.date.today()}, "
        f"from the commit {commit}. The run took {minutes:.0f} min.", "",
        "## 1. Run", "",
        "The channel takes 40 events of 1000 to 40000 e- in 1000 e- steps, 20 us apart, in the 2 us code "
        "(benches/linearity_long.sp, written by tools/linearity_deck.py). The configuration includes "
        f"signoff/telcharge.toml and adds only this bench, so the kit models, the corner and the core are "
        f"those of the sign-off. The core was {core}. Gain and residuals come from the linearity "
        "measurement of telcharge.measure, a least-squares line through zero over all 40 events.", "",
        "```", command, "```", "",
        "## 2. Results", "",
        f"The fit gave the following figures at {CORNER}. The specification allows an INL of 1 % of full scale.", "",
        "| leakage | gain (mV/fC) | INL (% of full scale) | run |", "|---|---|---|---|",
    ]
    for leakage in LEAKAGES:
        if leakage in failures:
            lines.append(f"| {LEAKAGE_NAMES[leakage]} | | | failed |")
        else:
            figures = results[leakage][0]
            lines.append(f"| {LEAKAGE_NAMES[leakage]} | {figures['gain_mv_fc']:.4g} | {figures['inl_pct']:.4g} | done |")
    for leakage, reason in failures.items():
        lines += ["", f"The run at {LEAKAGE_NAMES[leakage]} failed:", "", "```", *reason, "```"]

    done = [leakage for leakage in LEAKAGES if leakage not in failures]
    if done:
        header = "| charge (e-) | " + " | ".join(
            f"peak at {LEAKAGE_NAMES[leakage]} (mV) | residual at {LEAKAGE_NAMES[leakage]} (%)" for leakage in done)
        lines += ["", "## 3. Events", "",
                  "Each event's charge is read across Cinj, and its peak is taken above the baseline before it. "
                  "The residual is the peak's distance from the fitted line in % of full scale.", "",
                  header + " |", "|---" * (1 + 2 * len(done)) + "|"]
        for index, (charge, _, _) in enumerate(results[done[0]][1]):
            cells = [f"{charge:.0f}"]
            for leakage in done:
                _, peak, residual = results[leakage][1][index]
                cells += [f"{peak:.2f}", f"{residual:+.4f}"]
            lines.append("| " + " | ".join(cells) + " |")
        lines += ["", f"![residual at {CORNER}]({PLOT.name})"]
    return "\n".join(lines) + "\n"


def main():
    commit = commit_label()
    (ROOT / CONFIG).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(CONFIG_TEXT)
    start = time.monotonic()
    result = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    text = result.stdout + result.stderr
    print(text, flush=True)

    results, failures = {}, {}
    core, core_known = core_view(text)
    for leakage in LEAKAGES:
        folder = ROOT / OUT / "spec" / BENCH / f"{CORNER}_il_{leakage}"
        try:
            figures = run_figures(text, BENCH, CORNER, leakage)
            results[leakage] = (figures, events(folder, figures))
        except MeasureError as error:
            failures[leakage] = [str(error), *failure_reason(text, result.returncode, folder)]

    if results:
        plot(results, PLOT)
    PAGE.write_text(page(results, failures, core, commit, minutes))
    return 1 if failures or result.returncode or not core_known else 0


if __name__ == "__main__":
    sys.exit(main())
