#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# block_area.py : estimated area of the blocks not yet drawn
# ------------------------------------------------------------------------------
"""Sum the drawn area of each block's devices (MOS gate W x L, rppd body
w x l, MIM plate) and scale it for diffusion, spacing and wiring by the ratio
that the drawn core shows: 51,033 um2 drawn against 21,548 um2 of devices.
The shared blocks are also given as each pixel's share of an array, and the
pixel's local filters as their rppd at the core's resistor pitch and their MIM.
Run from the project root: python3 tools/block_area.py
"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FACTOR = 51033 / 21548
PIXELS = 16
RESISTOR_PITCH_UM = 1.0
SIZE = re.compile(r"\b([wl])=\{?([0-9.]+)u\b")


def device_area(line):
    sizes = dict(SIZE.findall(line))
    if "w" not in sizes or "l" not in sizes:
        return 0.0
    count = float(re.search(r"\bm=(\d+)", line)[1]) if re.search(r"\bm=(\d+)", line) else 1.0
    return float(sizes["w"]) * float(sizes["l"]) * count


def subckt_lines(path, name):
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and line.startswith("X"):
            lines.append(line)
    raise SystemExit(f"block_area: no subcircuit {name} in {path}")


def subckt_area(path, name):
    return sum(device_area(line) for line in subckt_lines(path, name))


def parameters(path):
    """Numeric .param values in um, for sizes given as {name}."""
    values = {}
    for name, value in re.findall(r"\b(\w+)\s*=\s*([0-9.]+)u\b", " ".join(
            line for line in path.read_text().splitlines() if line.startswith(".param"))):
        values[name] = value
    return values


def local_filters(path):
    """rppd at the resistor pitch and MIM plate area of the pixel's local filters."""
    known = parameters(path)
    resistor = capacitor = 0.0
    for line in subckt_lines(path, "pixel_loops"):
        line = re.sub(r"\{(\w+)\}", lambda match: known.get(match[1], match[0]) + "u", line)
        sizes = dict(SIZE.findall(line))
        if " rppd " in line and "l" in sizes:
            resistor += float(sizes["l"]) * RESISTOR_PITCH_UM
        elif " cap_cmim " in line and "XCinj" not in line and "w" in sizes:
            capacitor += device_area(line)
    return resistor, capacitor


def main():
    spice = ROOT / "spice"
    sections = {
        "bias": subckt_area(spice / "bias.spice", "bias_loops"),
        "filter": subckt_area(spice / "filter.spice", "filter"),
    }
    for name, area in sections.items():
        print(f"{name:8s} devices {area:9.0f} um2   estimated {FACTOR * area:9.0f} um2   "
              f"per pixel of {PIXELS} {FACTOR * area / PIXELS:7.0f} um2")
    resistor, capacitor = local_filters(spice / "channel.spice")
    print(f"local filters of each pixel: rppd {resistor:.0f} um2 at a {RESISTOR_PITCH_UM:g} um pitch, "
          f"MIM {capacitor:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
