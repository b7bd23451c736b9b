#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cf_wiring.py : undershoot with 1 fF of wiring across Cf
# ------------------------------------------------------------------------------
"""Cf and the 200 Cpz units are identical MIM units, so their ratio holds at
every cap corner, but wiring across Cf alone is not repeated on Cpz. This adds
1 fF across Cf in a copy of the project and runs the undershoot bench at tt
with and without it, at 200 pA and 1 nA, and writes doc/cf_wiring.md.
Run from the project root: make cf-wiring
"""
import datetime
import sys

from variants import ROOT, commit_label, copy_project, figure, schematic_core, simulate

WIRE = "XCwire out   in    cparasitic c=1f\n"
AT = ["--at", "il=200p,1n", "--samples", "0"]


def add_wire(text):
    return text.replace(".ends csa_fb", WIRE + ".ends csa_fb")


def main():
    commit = commit_label()
    rows = []
    plain = [("signoff/telcharge.toml", schematic_core)]
    for label, edits in (("schematic", plain), ("1 fF across Cf", plain + [("spice/csa.spice", add_wire)])):
        target = copy_project(f"cf_wiring/{'plain' if len(edits) == 1 else 'wired'}", edits)
        text, code = simulate(target, "undershoot", "tt", *AT)
        rows.append((label, figure(text, "undershoot_pct"), figure(text, "tail_pct"), "" if code == 0 else "run failed"))
        print(rows[-1], flush=True)
    lines = ["# Undershoot with wiring across Cf", "",
             f"Written by tools/cf_wiring.py (`make cf-wiring`) on {datetime.date.today()}, from the commit "
             f"{commit}, on the schematic core (the netlist is changed) at tt. Figures are listed for 200 pA and 1 nA in that order; "
             "the specification's limit on undershoot is 2 % of peak.", "",
             "| netlist | undershoot_pct | tail_pct | note |", "|---|---|---|---|"]
    lines += [f"| {label} | {under} | {tail} | {note} |" for label, under, tail, note in rows]
    (ROOT / "doc" / "cf_wiring.md").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
