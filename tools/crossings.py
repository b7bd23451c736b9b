#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py : shortest benches at the crossings of the ranges
# ------------------------------------------------------------------------------
"""The sign-off corners pair slow transistors with slow passives, low supply
and the two temperature ends. This runs each block's shortest bench once, in
a copy of the project whose corner list also holds the crossings, and writes
every figure and row verdict, failures too, to doc/crossings.md.
Run from the project root: make crossings
"""
import datetime
import re
import sys

from variants import ROOT, commit_label, copy_project, simulate

CROSSINGS = [
    # name               process vdd  temp passives  case
    ("ss_cold_high",     "ss",   3.6, 0,   "wcs",    "slow and cold at high supply"),
    ("ff_hot_low",       "ff",   3.0, 70,  "bcs",    "fast and hot at low supply"),
    ("ff_cold_low",      "ff",   3.0, 0,   "bcs",    "fast and cold at low supply"),
    ("ss_hot_fastrc",    "ss",   3.0, 70,  "bcs",    "slow transistors, best-case passives"),
    ("ss_cold_fastrc",   "ss",   3.0, 0,   "bcs",    "slow transistors, best-case passives, cold"),
    ("ff_hot_slowrc",    "ff",   3.6, 70,  "wcs",    "fast transistors, worst-case passives"),
]
BENCHES = {
    "startup": "bias cell",
    "stability": "every feedback loop",
    "pulse": "gain and peaking through every block",
    "channel": "whole channel, four events at 1 nA",
    "noise": "ENC and noise shares",
}


def corner_table():
    return "".join(f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                   f'res = "{rc}"\ncap = "{rc}"\nhbt = "{rc}"\n' for name, process, vdd, temp, rc, _ in CROSSINGS)


def main():
    commit = commit_label()
    target = copy_project("crossings", [("signoff/telcharge.limits.toml", lambda text: text + corner_table())])
    corners = ",".join(name for name, *_ in CROSSINGS)
    sections = []
    for bench, purpose in BENCHES.items():
        text, code = simulate(target, bench, corners, "--samples", "0")
        runs = [line for line in text.splitlines() if line.startswith(f"{bench} ")]
        rows = [line for line in text.splitlines() if line.startswith("row ")]
        misses = [line for line in rows if re.search(r"\b(missed|not measured)\b", line)]
        print(bench, "exit", code, f"{len(misses)} rows missed or not measured", flush=True)
        sections.append((bench, purpose, code, runs, rows))

    lines = ["# Crossings of the ranges", "",
             f"Written by tools/crossings.py (`make crossings`) on {datetime.date.today()}, from the commit "
             f"{commit}, with the drawn core extracted and the other blocks from their schematics. Each bench ran once at every crossing below; every line that "
             "signoff printed for a run or a row is kept, failures too.", "",
             "| crossing | process | supply | temperature | passives | case |", "|---|---|---|---|---|---|"]
    lines += [f"| {name} | {process} | {vdd} V | {temp} C | {rc} | {case} |"
              for name, process, vdd, temp, rc, case in CROSSINGS]
    for bench, purpose, code, runs, rows in sections:
        lines += ["", f"## {bench}: {purpose}", "", f"signoff sim exited with {code}.", "", "```", *runs, *rows, "```"]
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
