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


def shaper_capacitors(path):
    """C1 and C2 of both sections, from the channel's instance parameters."""
    area = 0.0
    for line in path.read_text().splitlines():
        if line.startswith("Xsk"):
            sizes = dict(re.findall(r"\b(c[12][wl])=([0-9.]+)u", line))
            area += float(sizes["c1w"]) * float(sizes["c1l"]) + float(sizes["c2w"]) * float(sizes["c2l"])
    if area == 0:
        raise SystemExit("block_area: no Sallen-Key capacitors in spice/channel.spice")
    return area


def main():
    spice = ROOT / "spice"
    sk = subckt_area(spice / "sk.spice", "sk_net")
    sections = {
        "bias": subckt_area(spice / "bias.spice", "bias"),
        "filter": subckt_area(spice / "filter.spice", "filter"),
        "two Sallen-Key sections with their op-amps": 2 * (sk + subckt_area(spice / "opamp.spice", "opamp"))
        + shaper_capacitors(spice / "channel.spice"),
        "buffer": subckt_area(spice / "buffer.spice", "buffer"),
        "core, devices only": sum(subckt_area(spice / file, name) for file, name in
                                  [("csa.spice", "csa_core"), ("csa.spice", "csa_fb"), ("pzc.spice", "pzc_net"),
                                   ("pzc.spice", "pzc_amp")]),
    }
    for name, area in sections.items():
        print(f"{name:45s} devices {area:9.0f} um2   estimated {FACTOR * area:9.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
