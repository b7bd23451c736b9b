#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# block_area.py : estimated area of the blocks not yet drawn
# ------------------------------------------------------------------------------
"""Sum the drawn area of each block's devices (MOS gate W x L, rppd body
w x l, MIM plate) and scale it for diffusion, spacing and wiring by the ratio
that the drawn core shows: 51,033 um2 drawn against 21,548 um2 of devices.
Run from the project root: python3 tools/block_area.py
"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FACTOR = 51033 / 21548
SIZE = re.compile(r"\b([wl])=\{?([0-9.]+)u\b")


def device_area(line):
    sizes = dict(SIZE.findall(line))
    if "w" not in sizes or "l" not in sizes:
        return 0.0
    count = float(re.search(r"\bm=(\d+)", line)[1]) if re.search(r"\bm=(\d+)", line) else 1.0
    return float(sizes["w"]) * float(sizes["l"]) * count


def subckt_area(path, name):
    area, inside = 0.0, False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return area
        elif inside and line.startswith("X"):
            area += device_area(line)
    raise SystemExit(f"block_area: no subcircuit {name} in {path}")


def main():
    spice = ROOT / "spice"
    sections = {
        "bias": subckt_area(spice / "bias.spice", "bias_loops"),
        "filter": subckt_area(spice / "filter.spice", "filter"),
    }
    for name, area in sections.items():
        print(f"{name:45s} devices {area:9.0f} um2   estimated {FACTOR * area:9.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
