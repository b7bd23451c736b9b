#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# array_record.py : sixteen-pixel power-up and transient records at tt
# ------------------------------------------------------------------------------
"""Runs benches/array_powerup.sp or benches/array_transient.sp through signoff
sim at tt with the channel's configuration and writes doc/array_powerup.md or
doc/array_transient.md, failures too. --schematic-core runs the core from its
schematic, in a copy of the project under build/ with its own nodeset. Run
from the project root: make array-powerup, make array-transient
"""
import argparse
import datetime
import math
import re
import subprocess
import sys
import time

from variants import ROOT, commit_label, copy_project, schematic_blocks, schematic_core

sys.path.insert(0, str(ROOT))
from telcharge.array import bench_array_powerup, bench_array_transient  # noqa: E402
from telcharge.measure import MeasureError  # noqa: E402

CORNER = "tt"
DRAWN = ["core", "shaper", "buffer"]

# ---- the two records ----------------------------------------------------------
RECORDS = {
    "powerup": {
        "title": "Array power-up",
        "measure": bench_array_powerup,
        "run": "Sixteen pixels share one bias cell and one filter block, as in the array (benches/array_powerup.sp). "
               "The supply ramps from 0 V in 1 us with no nodeset, and 2 ms later a 20000 e- event enters the "
               "first pixel through its Cinj from the 50 ohm, 20 ns source. Each output's settling is the time "
               "after the ramp from which it stays within 1 % of full scale (at the event's gain) of its level at "
               "the event, and that level must have held for 100 us. The lone channel's rows take the operating "
               "point as the target instead, but sixteen pixels' operating point needs 0.1 pS from every node to "
               "ground, which moves the outputs by tens of mV, so its distance from the settled level is only "
               "printed.",
        "limits": "The lone channel's rows allow 1000 us of settling and a gain of 80 to 120 mV/fC.",
        "figures": [("settle_us", "slowest output's settling after the ramp", "us", ".4g"),
                    ("slowest_pixel", "slowest pixel", "", ".0f"),
                    ("gain_mv_fc", "gain of the event in the first pixel", "mV/fC", ".4g"),
                    ("band_mv", "settling band, 1 % of full scale", "mV", ".4g"),
                    ("op_offset_mv", "largest distance of a settled output from the shunted operating point",
                     "mV", ".4g")],
        "pixels": ("settle_out{}_us", "settling after the ramp (us)"),
    },
    "transient": {
        "title": "Array transient",
        "measure": bench_array_transient,
        "run": "Sixteen idle pixels share one bias cell and one filter block, as in the array "
               "(benches/array_transient.sp). At 6 us the first pixel takes 40000 e- through its Cinj from the "
               "50 ohm, 20 ns source, and the other fifteen sources stay at ground. Each idle output's excursion "
               "is its largest distance, of either sign, from its own baseline in the 5 us before the event, "
               "up to 14 us after it.",
        "limits": "The two-pixel crosstalk row allows 0.5 % of the hit pulse (aim 0.25 %).",
        "figures": [("crosstalk_pct", "worst idle pixel's excursion", "% of the hit pulse", ".4g"),
                    ("crosstalk_e", "the same in input electrons", "e-", ".4g"),
                    ("idle_mv", "the same at the output", "mV", ".4g"),
                    ("worst_pixel", "worst idle pixel", "", ".0f"),
                    ("gain_mv_fc", "gain of the hit pixel", "mV/fC", ".4g")],
        "pixels": None,
    },
}


def config_text(bench, kind):
    return (f'include = "signoff/telcharge.toml"\n\n[[bench]]\nname = "{bench}"\ndeck = "benches/{bench}.sp"\n'
            f'post = "python3 -m telcharge.array {kind}"\nminutes = 360\n')


# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------
def printed(text, bench, name):
    match = re.search(rf"^{bench} {CORNER}:.*\b{name}=([-0-9.eE+]+)", text, re.MULTILINE)
    return float(match[1]) if match else None


def measured(folder, measure, text, bench):
    """Figures measured again on the run folder, where signoff cuts its printed
    list short; each figure that signoff printed must agree."""
    figures = measure(folder)
    for name, value in figures.items():
        shown = printed(text, bench, name)
        if shown is not None and not math.isclose(shown, value, rel_tol=1e-3, abs_tol=1e-9):
            raise MeasureError(f"{name} = {value:.6g}, signoff printed {shown:.6g}")
    return figures


def extracted_cells(text):
    blocks = schematic_blocks(text)
    return [cell for cell in DRAWN if cell not in blocks], blocks


# ------------------------------------------------------------------------------
# Writing the record
# ------------------------------------------------------------------------------
def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def views_text(extracted, schematic):
    if not extracted and not schematic:
        return "No cell views were printed by signoff for this run."
    if not extracted:
        return f"Every block ran from its schematic ({listed(schematic)})."
    text = f"The drawn {listed(extracted)} ran from " + (
        "its extracted netlist" if len(extracted) == 1 else "their extracted netlists")
    if schematic:
        text += f", and the {listed(schematic)} from " + ("its schematic" if len(schematic) == 1 else "their schematics")
    return text + "."


def page(record, command, commit, cells, figures, failure, minutes):
    extracted, schematic = cells
    views = views_text(extracted, schematic)
    lines = [
        f"# {record['title']}", "",
        f"Written by tools/array_record.py on {datetime.date.today()}, from the commit {commit}, "
        f"at the {CORNER} corner. The run took {minutes:.0f} min.", "",
        "## 1. Run", "",
        record["run"], "",
        f"The configuration includes signoff/telcharge.toml and adds only this bench, so the kit models and the "
        f"corner are those of the sign-off. {views}", "",
        "```", command, "```", "",
        "## 2. Results", "",
    ]
    if failure:
        lines += ["The run gave no figures:", "", "```", *failure, "```"]
        return "\n".join(lines) + "\n"

    lines += [f"The run gave the following figures. {record['limits']}", "",
              "| figure | value | unit |", "|---|---|---|"]
    for name, words, unit, style in record["figures"]:
        lines.append(f"| {words} | {figures[name]:{style}} | {unit} |")
    if record["pixels"]:
        pattern, words = record["pixels"]
        lines += ["", "## 3. Pixels", "", "Each pixel's output settled as follows.", "",
                  f"| pixel | {words} |", "|---|---|"]
        number = 0
        while pattern.format(number) in figures:
            lines.append(f"| {number} | {figures[pattern.format(number)]:.4g} |")
            number += 1
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=sorted(RECORDS))
    parser.add_argument("--schematic-core", action="store_true")
    arguments = parser.parse_args()
    record = RECORDS[arguments.kind]
    bench = f"array_{arguments.kind}"
    config = ROOT / "build" / "records" / f"{bench}.toml"
    out = f"build/records/{bench}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", CORNER, "-j", "1", "--out", out]

    commit = commit_label()
    place = ROOT
    if arguments.schematic_core:
        place = copy_project(bench, [("signoff/telcharge.toml", schematic_core)])
    (place / config.relative_to(ROOT)).parent.mkdir(parents=True, exist_ok=True)
    (place / config.relative_to(ROOT)).write_text(config_text(bench, arguments.kind))
    start = time.monotonic()
    result = subprocess.run(command, cwd=place, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    text = result.stdout + result.stderr
    print(text, flush=True)

    folder = place / out / "spec" / bench / CORNER
    figures, failure = {}, None
    try:
        cells = extracted_cells(text)
    except ValueError as error:
        cells, failure = ([], []), [str(error)]
    if failure is None:
        try:
            figures = measured(folder, record["measure"], text, bench)
        except MeasureError as error:
            log = folder / "run.log"
            tail = log.read_text(errors="replace").splitlines()[-5:] if log.is_file() else []
            failure = [str(error), f"signoff sim exited with {result.returncode}", *tail]

    path = ROOT / "doc" / f"{bench}.md"
    where = f"cd {place.relative_to(ROOT)} && " if arguments.schematic_core else ""
    path.write_text(page(record, where + " ".join(command), commit, cells, figures, failure, minutes))
    print(f"wrote {path.relative_to(ROOT)}")
    return 1 if failure or result.returncode else 0


if __name__ == "__main__":
    sys.exit(main())
