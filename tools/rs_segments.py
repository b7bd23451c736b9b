#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rs_segments.py : pulse and undershoot with Rs in 1, 8 and 16 segments
# ------------------------------------------------------------------------------
"""Rs (1.58 Mohm of rppd) carries a body capacitance that the kit's model puts
at its two ends. This reruns the pulse and undershoot benches at tt with Rs
netlisted as 1, 8 and 16 equal segments of the same total length, in copies of
the project under build/, and writes the figures, failures too, to
doc/rs_segments.md. Run from the project root: make rs-segments
"""
import datetime
import re
import sys

from variants import ROOT, commit_label, copy_project, figure, schematic_core, simulate

TOTAL_UM = 8 * 368.3
FIGURES = {"pulse": ["gain_mv_fc", "peaking_us"], "undershoot": ["undershoot_pct", "tail_pct"]}


def rs_chain(segments):
    length = TOTAL_UM / segments
    nodes = ["out"] + [f"rs{index}" for index in range(1, segments)] + ["vg"]
    return "".join(f"XRs{index + 1:<4d}{nodes[index]:<5s}{nodes[index + 1]:<5s}vss rppd w=0.5u l={length:.4g}u\n"
                   for index in range(segments))


def main():
    commit = commit_label()
    rows = []
    for segments in (1, 8, 16):
        chain = rs_chain(segments)
        target = copy_project(f"rs_segments/{segments}",
                              [("spice/pzc.spice", lambda text: re.sub(r"(?m)^(XRs\d+\s.*\n)+", chain, text)),
                               ("signoff/telcharge.toml", schematic_core)])
        figures = {}
        for bench, names in FIGURES.items():
            text, _ = simulate(target, bench, "tt", "--samples", "0")
            figures.update({name: figure(text, name) for name in names})
        rows.append((segments, figures))
        print(segments, figures, flush=True)
    names = [name for bench in FIGURES.values() for name in bench]
    lines = ["# Rs segmentation at the typical corner", "",
             f"Written by tools/rs_segments.py (`make rs-segments`) on {datetime.date.today()}, "
             f"from the commit {commit}, on the schematic core. The product netlists Rs as 8 segments. Undershoot is listed for leakages of 50 pA, 200 pA and 1 nA in that order.", "",
             "| segments | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    lines += [f"| {segments} | " + " | ".join(figures[name] for name in names) + " |" for segments, figures in rows]
    (ROOT / "doc" / "rs_segments.md").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
