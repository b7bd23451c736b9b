# ------------------------------------------------------------------------------
# draw_shaper.py : layout of the shaper, two Sallen-Key sections with their op-amps
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (TAP_HIGH, Bank, Bus, Mos, box, chain, label, layout, pcell, place,  # noqa: E402
                     span, via, wire, write)

OUTPUT = "build/gds/shaper.gds"

# ==============================================================================
# Devices, as in spice/sk.spice and spice/opamp.spice
# ==============================================================================
# name, type, w, l, ng, drain, gate, source, body
OPAMP = {
    "XMT": ("n", 4, 2, 2, "tail", "vbn", "vss", "vss"),
    "XM1A": ("n", 10, 1, 2, "c1", "opin", "tail", "vss"),
    "XM1B": ("n", 40, 0.5, 8, "x", "opin", "c1", "vss"),
    "XM2A": ("n", 10, 1, 2, "c2", "out", "tail", "vss"),
    "XM2B": ("n", 40, 0.5, 8, "dia", "out", "c2", "vss"),
    "XM3": ("p", 24, 2, 4, "dia", "dia", "vdd", "vdd"),
    "XM4": ("p", 24, 2, 4, "x", "dia", "vdd", "vdd"),
    "XMC1": ("n", 4, 2, 2, "c1", "vbn", "vss", "vss"),
    "XMC2": ("n", 4, 2, 2, "c2", "vbn", "vss", "vss"),
    "XM5": ("p", 40, 1, 4, "drive", "x", "vdd", "vdd"),
    "XM6": ("n", 6, 2, 3, "drive", "vbn", "vss", "vss"),
}
SWITCHES = {
    "XS1CN": ("n", 10, 0.5, 2, "in", "tp1_bar", "r1c", "vss"),
    "XS1CP": ("p", 30, 0.5, 6, "in", "tp1_buf", "r1c", "vdd"),
    "XS2CN": ("n", 10, 0.5, 2, "mid", "tp1_bar", "r2c", "vss"),
    "XS2CP": ("p", 30, 0.5, 6, "mid", "tp1_buf", "r2c", "vdd"),
    "XS1BN": ("n", 10, 0.5, 2, "r1c", "tp0_buf", "r1b", "vss"),
    "XS1BP": ("p", 30, 0.5, 6, "r1c", "tp0_bar", "r1b", "vdd"),
    "XS2BN": ("n", 10, 0.5, 2, "r2c", "tp0_buf", "r2b", "vss"),
    "XS2BP": ("p", 30, 0.5, 6, "r2c", "tp0_bar", "r2b", "vdd"),
    "XS1DN": ("n", 10, 0.5, 2, "in", "tp0_buf", "r1d", "vss"),
    "XS1DP": ("p", 30, 0.5, 6, "in", "tp0_bar", "r1d", "vdd"),
}
# The decode inverters have one finger of 1 or 2 um, too short for separate
# source and drain rails, so their source strip is tied to the body tap in
# metal1 (source and body are both vss or both vdd).
DECODE = {
    "XI0N": ("n", 1, 0.5, 1, "tp0_bar", "tp0", "vss", "vss"),
    "XI0P": ("p", 2, 0.5, 1, "tp0_bar", "tp0", "vdd", "vdd"),
    "XB0N": ("n", 1, 0.5, 1, "tp0_buf", "tp0_bar", "vss", "vss"),
    "XB0P": ("p", 2, 0.5, 1, "tp0_buf", "tp0_bar", "vdd", "vdd"),
    "XI1N": ("n", 1, 0.5, 1, "tp1_bar", "tp1", "vss", "vss"),
    "XI1P": ("p", 2, 0.5, 1, "tp1_bar", "tp1", "vdd", "vdd"),
    "XB1N": ("n", 1, 0.5, 1, "tp1_buf", "tp1_bar", "vss", "vss"),
    "XB1P": ("p", 2, 0.5, 1, "tp1_buf", "tp1_bar", "vdd", "vdd"),
}
DEVICES = {**OPAMP, **SWITCHES, **DECODE}

# Op-amp on the left, switches and decode on the right beside the resistor chains.
# The switches on mid and r2c sit at the top, next to their chain heads, and
# those on the middle nodes r1b and r2b low, next to short junction lines. The
# decode fills the right-hand rows below the switches, which keeps the left
# column within the chains' height.
ROWS = [("XM1B", "XS2CN"), ("XM2B", "XS2CP"), ("XM5", "XS1CN"), ("XM3", "XS1CP"), ("XM4", "XS1DN"),
        ("XM1A", "XS1DP"), ("XM2A", "XS1BN"), ("XM6", "XS1BP"), ("XMT", "XS2BN"), ("XMC1", "XS2BP"),
        ("XMC2", "XI0N"), (None, "XI0P"), (None, "XB0N"), (None, "XB0P"), (None, "XI1N"), (None, "XI1P"),
        (None, "XB1N"), (None, "XB1P")]

# Resistor chains (rppd, w = 0.5 um), one piece a netlist segment
R1 = [120] * 3 + [95.6] * 8 + [153.1, 120.2]     # in, Rd, r1d, Rc, r1c, Rb, r1b, Ra, mid
R2 = [95.6] * 8 + [153.1, 120.2]                 # mid, Rc, r2c, Rb, r2b, Ra, opin
CC = 30.5
SECTIONS = [  # c1 and c2 sides, and the names of in, out and drive
    {"c1": 40.55, "c2": 40.75, "in": "in", "out": "sk1", "drive": "sk1d"},
    {"c1": 49.40, "c2": 29.90, "in": "sk1", "out": "sk2", "drive": "sk2d"},
]
GLOBAL = ["tp0", "tp1", "vbn", "vdd", "vss"]

# ==============================================================================
# Section floor plan, x from the section's origin
# ==============================================================================
LEFT = ["x", "tail", "vbn", "vss", "vdd", "opin", "dia", "out", "drive", "c1", "c2"]
RIGHT = ["vss", "vdd", "tp0", "tp1", "tp1_bar", "tp1_buf", "tp0_bar", "tp0_buf",
         "in", "r1d", "r1c", "r1b", "mid", "r2c", "r2b"]
PITCH = 0.7
LINE = 0.4
LB_X = 0.5
X_LEFT = LB_X + PITCH * (len(LEFT) - 1) + 1.8
X_RIGHT = X_LEFT + 9.82 + 3.5 + 5.58
RB_X = X_RIGHT + 1.8
R1_X = RB_X + PITCH * (len(RIGHT) - 1) + 1.9
R2_X = R1_X + len(R1) + 1
WIDTH = R2_X + len(R2) + 0.6
ARRAY_Y = 0.0
TOP = ARRAY_Y + max(R1)
MIM_Y = 15.5   # C1 and C2 as over the former 36 um Cc, so the opin line still crosses C2
MIM_GAP = 1.0

# metal4 line heights of the chain junctions, clear of every other metal4 line
JUNCTION_Y = {"r1d": 152.0, "r1c": 151.0, "mid1": 121.5, "r1b": 66.0, "in": 117.5,
              "mid2": 150.0, "r2c": 149.0, "opin": 122.5, "r2b": 47.0}


def section(top, ox, number, spec):
    def net(name):
        if name in ("in", "out", "drive"):
            return spec[name]
        return name if name in GLOBAL else f"{name}_{number}"

    left = Bank(top, {net(n): ox + LB_X + PITCH * k for k, n in enumerate(LEFT)}, LINE)
    right = Bank(top, {net(n): ox + RB_X + PITCH * k for k, n in enumerate(RIGHT)}, LINE)

    # ---- devices ------------------------------------------------------------------
    y = TOP
    bottom = y
    for row in ROWS:
        entries = [e for e in row if e]
        finger = max(DEVICES[e][1] / DEVICES[e][3] for e in entries)
        y -= finger + 1.6
        for side, entry in enumerate(row):
            if not entry:
                continue
            kind, w, l, ng, *nets = DEVICES[entry]
            bank = (left, right)[side]
            x = ox + (X_LEFT if side == 0 else X_RIGHT - span(l, ng))
            device = Mos(top, kind, w, l, ng, x, y)
            if entry in DECODE:
                sx = device.strips[0]
                box(top, "metal1", sx - 0.08, y + TAP_HIGH, sx + 0.08, y)
                terminals = (("d", nets[0]), ("g", nets[1]), ("b", nets[3]))
            else:
                terminals = zip("dgsb", nets)
            for terminal, name in terminals:
                bank.land(net(name), device.terminal(terminal, bank.x[net(name)]))
        y -= 2.9
        bottom = y

    # ---- resistor chains --------------------------------------------------------------
    r1 = chain(top, ox + R1_X, ARRAY_Y, R1, first_top=True)
    r2 = chain(top, ox + R2_X, ARRAY_Y, R2, first_top=False)
    junctions = {"in": r1["start"], "r1d": r1["jumpers"][2], "r1c": r1["jumpers"][10],
                 "r1b": r1["jumpers"][11], "mid1": r1["end"],
                 "mid2": r2["start"], "r2c": r2["jumpers"][7], "r2b": r2["jumpers"][8], "opin": r2["end"]}
    # Each junction rises or falls on metal3 to a metal4 line of its own that runs
    # to its bank line. opin runs straight to the op-amp's input on the left bank.
    for key, (jx, jy) in junctions.items():
        name = net(key.rstrip("12") if key.startswith("mid") else key)
        bank = left if key == "opin" else right
        line = JUNCTION_Y[key]
        via(top, "metal1", "metal3", jx, jy)
        wire(top, "metal3", jx, jy, jx, line, 0.3)
        via(top, "metal3", "metal4", jx, line)
        wire(top, "metal4", bank.x[name], line, jx, line, 0.4)
        via(top, "metal3", "metal4", bank.x[name], line)
        bank.reach(name, line)

    # ---- capacitors, a column over the banks and devices --------------------------------
    # Cc at the bottom (c1 on top, drive below), then C1 (mid on top, out below),
    # then C2 (opin on top, vss below). Top plates leave on topmetal1 to a landing
    # beside the column, C2's on the opin line itself, which keeps opin short;
    # bottom plates take a via stack from a left bank line.
    caps = [(CC, "c1", "drive"), (spec["c1"], "mid", "out"), (spec["c2"], "opin", "vss")]
    y = MIM_Y
    for side, top_net, bottom_net in caps:
        place(top, pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), ox + 0.6, y + 0.6)
        centre = y + 0.6 + side / 2
        via(top, "metal3", "metal5", left.x[net(bottom_net)], centre)
        left.reach(net(bottom_net), centre)
        land = ox + side + 1.2 + 1.5
        if top_net == "opin":
            exit_y = JUNCTION_Y["opin"]
            if not y + 3.0 <= exit_y <= y + side - 1.8:
                raise ValueError(f"section {number}: the opin line misses C2")
            wire(top, "topmetal1", ox + 0.6 + side / 2, exit_y, land, exit_y, 2.0)
            via(top, "metal4", "topmetal1", land, exit_y, 1.0, 1.0)
        else:
            bank = right if top_net == "mid" else left
            exit_y = y + side - 1.8
            wire(top, "topmetal1", ox + 0.6 + side / 2, exit_y, land, exit_y, 2.0)
            via(top, "metal4", "topmetal1", land, exit_y, 1.0, 1.0)
            wire(top, "metal4", bank.x[net(top_net)], exit_y, land, exit_y, 0.6)
            via(top, "metal3", "metal4", bank.x[net(top_net)], exit_y)
            bank.reach(net(top_net), exit_y)
        y += side + 1.2 + MIM_GAP

    low = min(bottom, ARRAY_Y - 1.1, MIM_Y)
    return left, right, low


# ==============================================================================
# Top level
# ==============================================================================
def main():
    top = layout.create_cell("shaper")
    banks, low = [], 0
    for number, spec in enumerate(SECTIONS, 1):
        left, right, bottom = section(top, (number - 1) * WIDTH, number, spec)
        banks.append((left, right))
        low = min(low, bottom)

    # ---- lines below the sections -------------------------------------------------------
    bus = Bus(top, low - 1.5)
    every = [bank for pair in banks for bank in pair]
    for name in ("vdd", "vss", "sk1", "tp0", "tp1", "vbn"):
        bus.join(name, every)

    # ---- ports --------------------------------------------------------------------------
    (left1, right1), (left2, _) = banks
    ports = [(right1, "in"), (left1, "sk1"), (left1, "sk1d"), (left2, "sk2"), (left2, "sk2d"),
             *((left1 if name in left1.x else right1, name) for name in GLOBAL)]
    for bank, name in ports:
        x = bank.x[name]
        y = bank.span[name][0] + 0.5
        label(top, "metal3", name, x - LINE / 2, y, x + LINE / 2, y + 1.0)

    for pair in banks:
        for bank in pair:
            bank.draw()
    return top


if __name__ == "__main__":
    write(main(), OUTPUT)
