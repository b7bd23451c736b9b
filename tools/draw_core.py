# ------------------------------------------------------------------------------
# draw_core.py : layout of the CSA and pole-zero core
# ------------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (index, TAP_HIGH, TAP_LOW, Bank, Bus, Mos, box, cuts, label, layout, pcell,  # noqa: E402
                     place, span, stack, strip_via, tap_row, via, wire, write)

OUTPUT = "build/gds/core.gds"

# ==============================================================================
# Reset and pole-zero transistors, common centroid
# ==============================================================================
# Mf sits in the middle of the 200 pole-zero units, in its own well (its body
# is csafb, theirs is csa), so the 3 x 3 slots around it stay empty.
UNIT_W, UNIT_L = 2, 10
UNIT_DX, UNIT_DY = 11.2, 4.6
UNIT_COLUMNS, UNIT_ROWS = 11, 19
CENTRE_COLUMN, CENTRE_ROW = 5, 9
UNIT_SPAN = UNIT_L + 0.68

# ==============================================================================
# Cf and Cpz, common centroid
# ==============================================================================
# Cf is the middle unit. The eight slots around it and three at each corner
# are left out, which keeps the 200 Cpz units symmetric about Cf and keeps
# their bottom plates (vg) away from its bottom plate (in).
MIM_SIDE = 5.7
MIM_PITCH = 7.2
MIM_COLUMNS, MIM_ROWS = 17, 13
MIM_CORNER = [(0, 0), (1, 0), (0, 1)]


def unit_slots():
    for row in range(UNIT_ROWS):
        for column in range(UNIT_COLUMNS):
            if abs(column - CENTRE_COLUMN) <= 1 and abs(row - CENTRE_ROW) <= 1:
                continue
            yield column, row


def mim_slots():
    corners = set()
    for i, j in MIM_CORNER:
        corners |= {(i, j), (MIM_COLUMNS - 1 - i, j), (i, MIM_ROWS - 1 - j),
                    (MIM_COLUMNS - 1 - i, MIM_ROWS - 1 - j)}
    centre = (MIM_COLUMNS // 2, MIM_ROWS // 2)
    for j in range(MIM_ROWS):
        for i in range(MIM_COLUMNS):
            around = abs(i - centre[0]) <= 1 and abs(j - centre[1]) <= 1 and (i, j) != centre
            if (i, j) not in corners and not around:
                yield i, j


def draw_arrays(cell, ax, ay, banks):
    """Units from (ax, ay) upwards, landing on the csa, vg and vgfl lines of a bank on each side."""
    left, right = (bank.x for bank in banks)
    width = (UNIT_COLUMNS - 1) * UNIT_DX + UNIT_SPAN
    hole_x = (ax + (CENTRE_COLUMN - 2) * UNIT_DX + UNIT_SPAN + 0.62, ax + (CENTRE_COLUMN + 2) * UNIT_DX - 0.62)
    hole_y = (ay + (CENTRE_ROW - 2) * UNIT_DY + UNIT_W + 0.62, ay + (CENTRE_ROW + 2) * UNIT_DY - 1.82)

    # ---- units ----------------------------------------------------------------
    units = {}
    for column, row in [*unit_slots(), (CENTRE_COLUMN, CENTRE_ROW)]:
        x, y = ax + column * UNIT_DX, ay + row * UNIT_DY
        units[column, row] = Mos(cell, "p", UNIT_W, UNIT_L, 1, x, y, tap=False, well=False)
    mf = units[CENTRE_COLUMN, CENTRE_ROW]

    # ---- wells ----------------------------------------------------------------
    outer = pya.Region(pya.DBox(ax - 0.62, ay - 1.82, ax + width + 0.62,
                                ay + (UNIT_ROWS - 1) * UNIT_DY + UNIT_W + 0.62).to_itype(layout.dbu))
    outer -= pya.Region(pya.DBox(hole_x[0], hole_y[0], hole_x[1], hole_y[1]).to_itype(layout.dbu))
    cell.shapes(index["nwell"]).insert(outer)
    box(cell, "nwell", mf.x - 0.62, mf.y - 1.82, mf.right + 0.62, mf.top + 0.62)
    box(cell, "thickgateox", ax - 0.9, ay - 2.1, ax + width + 0.9, ay + (UNIT_ROWS - 1) * UNIT_DY + UNIT_W + 1.3)

    # ---- rows: body tap and sources (csa), drains (vg), gates (vgfl) ----------
    for row in range(UNIT_ROWS):
        y = ay + row * UNIT_DY
        present = sorted(column for column, r in unit_slots() if r == row)
        runs, run = [], [present[0]]
        for column in present[1:]:
            if column == run[-1] + 1:
                run.append(column)
            else:
                runs.append(run)
                run = [column]
        runs.append(run)
        for run in runs:
            x1, x2 = ax + run[0] * UNIT_DX, ax + run[-1] * UNIT_DX + UNIT_SPAN
            tap_row(cell, "p", x1, x2, y + TAP_LOW, y + TAP_HIGH)
            cuts(cell, "via1", x1 + 0.3, y - 1.045, x2 - 0.3, y - 0.855)
            box(cell, "psd", x1 - 0.18, y - 0.4, x2 + 0.18, y + UNIT_W + 0.4)
        for column in present:
            unit = units[column, row]
            box(cell, "metal1", unit.strips[0] - 0.08, y + TAP_HIGH, unit.strips[0] + 0.08, y)
            strip_via(cell, unit.strips[1], y + 1.0)
            cuts(cell, "via1", unit.x + 1, unit.gate_y - 0.095, unit.right - 1, unit.gate_y + 0.095)
        if row == CENTRE_ROW:
            for x1, x2 in ((left["csa"], ax + runs[0][-1] * UNIT_DX + UNIT_SPAN),
                           (ax + runs[1][0] * UNIT_DX, right["csa"])):
                wire(cell, "metal2", x1, y - 0.95, x2, y - 0.95, 0.4)
            for x1, x2 in ((left["vg"], ax + runs[0][-1] * UNIT_DX + UNIT_SPAN),
                           (ax + runs[1][0] * UNIT_DX, right["vg"])):
                wire(cell, "metal2", x1, y + 1.0, x2, y + 1.0, 0.4)
        else:
            wire(cell, "metal2", left["csa"], y - 0.95, right["csa"], y - 0.95, 0.4)
            wire(cell, "metal2", left["vg"], y + 1.0, right["vg"], y + 1.0, 0.4)
        wire(cell, "metal2", left["vgfl"], y + UNIT_W + 0.55, right["vgfl"], y + UNIT_W + 0.55, 0.4)
        for bank in banks:
            bank.land("csa", y - 0.95)
            bank.land("vg", y + 1.0)
            bank.land("vgfl", y + UNIT_W + 0.55)

    # ---- Mf: tap and source on csafb, drain on in -----------------------------
    tap_row(cell, "p", mf.x, mf.right, mf.y + TAP_LOW, mf.y + TAP_HIGH)
    box(cell, "metal1", mf.strips[0] - 0.08, mf.y + TAP_HIGH, mf.strips[0] + 0.08, mf.y)
    strip_via(cell, mf.strips[1], mf.y + 1.0)
    via(cell, "metal2", "metal4", mf.strips[1], mf.y + 1.0)
    via(cell, "metal1", "metal4", mf.x + 1.0, mf.y - 0.95, 0.8, 0.4)
    cuts(cell, "via1", mf.x + 1, mf.gate_y - 0.095, mf.right - 1, mf.gate_y + 0.095)

    # ---- capacitor units --------------------------------------------------------
    mx = ax + width / 2 - (MIM_COLUMNS // 2) * MIM_PITCH - MIM_SIDE / 2
    my = mf.y + UNIT_W / 2 - (MIM_ROWS // 2) * MIM_PITCH - MIM_SIDE / 2
    unit_cap = pcell("cmim", w=f"{MIM_SIDE}u", l=f"{MIM_SIDE}u")
    present = set(mim_slots())
    centre = (MIM_COLUMNS // 2, MIM_ROWS // 2)
    for i, j in present:
        place(cell, unit_cap, mx + i * MIM_PITCH, my + j * MIM_PITCH)
    half = MIM_SIDE / 2
    for i, j in present:
        x, y = mx + i * MIM_PITCH, my + j * MIM_PITCH
        if (i, j) == centre:
            continue
        if (i + 1, j) in present and (i + 1, j) != centre:
            box(cell, "metal5", x + MIM_SIDE + 0.6, y + half - 0.5, x + MIM_PITCH - 0.6, y + half + 0.5)
        if (i, j + 1) in present and (i, j + 1) != centre:
            box(cell, "metal5", x + half - 0.5, y + MIM_SIDE + 0.6, x + half + 0.5, y + MIM_PITCH - 0.6)

    # bottom plates (vg) to the right spine, top plates (csa) to both spines
    for j in range(MIM_ROWS):
        yc = my + j * MIM_PITCH + half
        columns = sorted(i for i, jj in present if jj == j)
        if columns[-1] == MIM_COLUMNS - 1:
            box(cell, "metal5", mx + columns[-1] * MIM_PITCH + MIM_SIDE + 0.6, yc - 0.5, right["vg"] + 0.5, yc + 0.5)
            via(cell, "metal3", "metal5", right["vg"], yc)
            banks[1].reach("vg", yc)
        if j == centre[1]:
            pieces = [(left["csa"], mx + (centre[0] - 1) * MIM_PITCH + half),
                      (mx + (centre[0] + 1) * MIM_PITCH + half, right["csa"])]
        else:
            pieces = [(left["csa"], right["csa"])]
        for x1, x2 in pieces:
            wire(cell, "topmetal1", x1, yc, x2, yc, 2.0)
    for bank in banks:
        x = bank.x["csa"]
        wire(cell, "topmetal1", x, my + half, x, my + (MIM_ROWS - 1) * MIM_PITCH + half, 2.0)
        via(cell, "metal3", "metal4", x, my + half)
        via(cell, "metal4", "topmetal1", x, my + half, 1.0, 1.0)
        bank.reach("csa", my + half)

    # ---- Cf: bottom plate (in) down to metal4, top plate (csafb) up to topmetal2 --
    cx, cy = mx + centre[0] * MIM_PITCH + half, my + centre[1] * MIM_PITCH + half
    via(cell, "metal4", "metal5", cx, cy, 1.0, 1.0)
    wire(cell, "metal4", cx, cy, mf.strips[1], cy, 0.6)
    via(cell, "topmetal1", "topmetal2", cx, cy, 3.0, 3.0)
    return {
        "width": width, "mf": mf, "cf": (cx, cy),
        "top": max(ay + (UNIT_ROWS - 1) * UNIT_DY + UNIT_W + 1.3, my + (MIM_ROWS - 1) * MIM_PITCH + MIM_SIDE + 0.6),
    }


# ==============================================================================
# Amplifier devices
# ==============================================================================
# name, type, w, l, ng, drain, gate, source, body, as in the block's netlist
CSA_CORE = {
    "Mtail": ("p", 200, 3, 50, "tail", "vbpf", "vdd", "vdd"),
    "M1":    ("p", 1000, 0.5, 50, "f1", "in", "tail", "tail"),
    "M2":    ("p", 1000, 0.5, 50, "f2", "vref", "tail", "tail"),
    "Mn1":   ("n", 112, 12, 28, "f1", "vsnf", "vss", "vss"),
    "Mn2":   ("n", 112, 12, 28, "f2", "vsnf", "vss", "vss"),
    "Mc1":   ("n", 96, 2, 8, "o1", "vcnf", "f1", "vss"),
    "Mc2":   ("n", 96, 2, 8, "d2", "vcnf", "f2", "vss"),
    "Mp1":   ("p", 12, 2, 2, "s1", "d2", "vdd", "vdd"),
    "Mp2":   ("p", 12, 2, 2, "s2", "d2", "vdd", "vdd"),
    "Mpc1":  ("p", 12, 1, 2, "o1", "vcp", "s1", "vdd"),
    "Mpc2":  ("p", 12, 1, 2, "d2", "vcp", "s2", "vdd"),
    "Mfs":   ("p", 32, 3, 8, "csa", "vbpf", "vdd", "vdd"),
    "Mf1":   ("p", 80, 0.5, 8, "vss", "o1", "csa", "csa"),
}
CSA_CC = 30
PAIR_PIECES = 10

# Wide devices are drawn as equal pieces in parallel, "name:k" being piece k.
# The sink pieces alternate sides row by row.
SPLIT = {"Mtail": 2, "Mn1": 7, "Mn2": 7}
CSA_ROWS = [
    ["Mtail:0"], ["Mtail:1"],
    *([f"Mn1:{k}", f"Mn2:{k}"] if k % 2 == 0 else [f"Mn2:{k}", f"Mn1:{k}"] for k in range(SPLIT["Mn1"])),
    ["Mp1", "Mp2"],
]

# The cascodes and the follower sit below the pole-zero amplifier.
CSA_SIDE_ROWS = [["Mc1", "Mc2"], ["Mpc1", "Mpc2"], ["Mfs", "Mf1"]]

PZC_AMP = {
    "Mt":    ("p", 24, 2, 4, "tc", "vbp", "vdd", "vdd"),
    "Mtc":   ("p", 24, 1, 4, "ptail", "vcp", "tc", "vdd"),
    "Ma":    ("p", 40, 1, 4, "x", "vrefpz", "ptail", "ptail"),
    "Mb":    ("p", 40, 1, 4, "db", "vg", "ptail", "ptail"),
    "Mna":   ("n", 4, 2, 2, "sa", "db", "vss", "vss"),
    "Mnb":   ("n", 4, 2, 2, "sb", "db", "vss", "vss"),
    "Mnac":  ("n", 4, 1, 2, "x", "vcn", "sa", "vss"),
    "Mnbc":  ("n", 4, 1, 2, "db", "vcn", "sb", "vss"),
    "Mo":    ("n", 16, 1, 2, "pz", "x", "vss", "vss"),
    "Mos":   ("p", 48, 2, 8, "pz", "vbp", "vdd", "vdd"),
}
PZC_CC = 26
PZC_CS = 25.6
PZC_RZ = (1, 20)
PZC_ROWS = [["Mos", "Mt"], ["Mtc", "Mo"], ["Ma", "Mb"], ["Mna", "Mnb"], ["Mnac", "Mnbc"]]


def pair(cell, names, x0, y, bank):
    """The input pair as pieces in ABBA order between two dummies, on one well and tap."""
    kind, w, l, ng, _, _, source, body = CSA_CORE[names[0]]
    finger = w / ng
    each = ng // PAIR_PIECES
    order = [names[k] for k in (0, 1, 1, 0)] * (PAIR_PIECES // 2)
    rail = {"s": y + 1.0, names[0]: y + finger / 2, names[1]: y + finger - 1.0}
    gate_rail = {names[0]: y + finger + 0.55, names[1]: y + finger + 1.55}
    x, pieces = x0, []
    for name in ["dummy", *order, "dummy"]:
        count = 1 if name == "dummy" else each
        piece = Mos(cell, kind, finger * count, l, count, x, y, tap=False, well=False)
        pieces.append((name, piece))
        x = piece.right + 0.6
    right = pieces[-1][1].right

    # dummies: every terminal on the tail, so LVS drops them as shorted
    for name, piece in pieces:
        if name == "dummy":
            for sx in piece.strips:
                strip_via(cell, sx, rail["s"])
            sx = piece.strips[0]
            box(cell, "metal1", sx - 0.08, piece.top - 0.1, sx + 0.08, piece.top + 0.5)
            box(cell, "metal1", sx - 0.08, piece.top + 0.35, piece.gate_span[1], piece.top + 0.75)
            continue
        for sx in piece.strips[0::2]:
            strip_via(cell, sx, rail["s"])
        for sx in piece.strips[1::2]:
            strip_via(cell, sx, rail[name])
        left_edge, right_edge = piece.gate_span
        gy = gate_rail[name]
        if name == names[1]:
            box(cell, "metal1", left_edge, piece.top + 0.35, right_edge, gy + 0.2)
        cuts(cell, "via1", left_edge + 0.05, gy - 0.095, right_edge - 0.05, gy + 0.095)

    # a second tap above the gates, because the fingers are longer than the latch-up distance
    upper = y + finger + 2.45
    for yy in (y - 0.95, upper):
        tap_row(cell, kind, x0, right, yy - 0.25, yy + 0.25)
        cuts(cell, "via1", x0 + 0.3, yy - 0.095, right - 0.3, yy + 0.095)
    box(cell, "psd", x0 - 0.18, y - 0.4, right + 0.18, y + finger + 0.4)
    box(cell, "nwell", x0 - 0.62, y + TAP_LOW - 0.65, right + 0.62, upper + 0.9)
    box(cell, "thickgateox", x0 - 0.62, y + TAP_LOW - 0.65, right + 0.62, upper + 0.9)

    nets = {"s": source, "b": body, "t": body, names[0]: CSA_CORE[names[0]][4], names[1]: CSA_CORE[names[1]][4]}
    for key, yy in [*rail.items(), ("b", y - 0.95), ("t", upper)]:
        wire(cell, "metal2", bank.x[nets[key]], yy, right, yy, 0.4)
        bank.land(nets[key], yy)
    gates = {name: CSA_CORE[name][5] for name in names}
    for name, gy in gate_rail.items():
        wire(cell, "metal2", bank.x.get(gates[name], x0), gy, right, gy, 0.4)
        if gates[name] in bank.x:
            bank.land(gates[name], gy)
    return gate_rail[names[0]], right


# ==============================================================================
# Rs and Rb
# ==============================================================================
# Each netlist segment is drawn as straight pieces in series: Rs as 8 x 4
# pieces of 92.075 um, Rb as 8 x 5 pieces of 105.24 um, on a 1 um pitch.
RS_PIECES, RS_PIECE = 32, 92.075
RB_PIECES, RB_PIECE = 40, 105.24
RES_W, RES_PITCH = 0.5, 1.0


def resistors(cell, x0, y0):
    """One serpentine from pzfb through Rs to vg and through Rb to vss; returns the three head centres."""
    lengths = [RS_PIECE] * RS_PIECES + [RB_PIECE] * RB_PIECES
    heads = []
    for k, length in enumerate(lengths):
        x = x0 + k * RES_PITCH
        place(cell, pcell("rppd", w=f"{RES_W}u", l=f"{length}u", b=0), x, y0)
        heads.append(((x + RES_W / 2, y0 - 0.28), (x + RES_W / 2, y0 + length + 0.28)))
        if k % 2 == 0 and k + 1 < len(lengths):
            box(cell, "metal1", x + 0.02, y0 + length + 0.13, x + RES_PITCH + 0.48, y0 + length + 0.43)
        elif k % 2 == 1 and k + 1 < len(lengths):
            box(cell, "metal1", x + 0.02, y0 - 0.43, x + RES_PITCH + 0.48, y0 - 0.13)

    # the bottom jumper from the last Rs piece to the first Rb piece is vg
    junction = (x0 + RS_PIECES * RES_PITCH - 0.25, y0 - 0.28)
    right = x0 + (len(lengths) - 1) * RES_PITCH + RES_W
    for layer, grow in (("psd", 0.18), ("extblock", 0.18)):
        box(cell, layer, x0 - grow, y0 - 0.61, right + grow, y0 + max(lengths) + 0.61)
    box(cell, "salblock", x0 - 0.2, y0, right + 0.2, y0 + min(lengths))
    box(cell, "salblock", x0 + RS_PIECES * RES_PITCH - 0.2, y0, right + 0.2, y0 + RB_PIECE)
    return heads[0][0], junction, heads[-1][0], right


# ==============================================================================
# Gate isolation
# ==============================================================================
MISO_W, MISO_L = 0.5, 0.6


def isolation(cell, bank, x0, y):
    """XMiso in its own well: drain on the vgfl line, gate on vss, source and body on the vgf port."""
    device = Mos(cell, "p", MISO_W, MISO_L, 1, x0, y)
    drain, source = device.strips

    # the fingers are too short for two rails, so the drain takes a pad and the source joins the tap
    strip_via(cell, drain, y + MISO_W / 2)
    wire(cell, "metal2", drain, y + MISO_W / 2, bank.x["vgfl"], y + MISO_W / 2, 0.4)
    bank.land("vgfl", y + MISO_W / 2)
    bank.land("vss", device.terminal("g", bank.x["vss"]))
    box(cell, "metal1", source - 0.08, y + TAP_HIGH, source + 0.08, y)

    # port on the tap, beside the source
    px = source - 0.3
    via(cell, "metal1", "metal3", px, device.tap_y)
    label(cell, "metal3", "vgf", px - 0.2, device.tap_y - 0.2, px + 0.2, device.tap_y + 0.2)


# ==============================================================================
# Top level
# ==============================================================================
def main():
    top = layout.create_cell("core")
    width = (UNIT_COLUMNS - 1) * UNIT_DX + UNIT_SPAN

    left = Bank(top, {net: -1.5 - 0.8 * k for k, net in enumerate(
        ["csa", "vg", "vgfl", "tail", "f1", "f2", "o1", "vdd", "vss", "vbpf", "vsnf", "vref", "s1", "d2"])})
    right = Bank(top, {net: width + 1.5 + 0.8 * k for k, net in enumerate(
        ["csa", "vg", "vgfl", "f1", "f2", "vss", "vsnf", "s2", "d2", "vdd"])})
    px = width + 11
    pzc_left = Bank(top, {net: px + 0.8 * k for k, net in enumerate(
        ["vg", "pz", "vbp", "vdd", "ptail", "vcp", "tc", "x", "vrefpz", "sa", "db", "vss", "vcn",
         "o1", "vcnf", "f1", "csa", "vbpf", "s1"])})
    pzc_devices = px + 16
    pzc_width = 42
    pzc_right = Bank(top, {net: pzc_devices + pzc_width + 1.5 + 0.8 * k for k, net in enumerate(
        ["tc", "vbp", "vdd", "pz", "x", "vss", "db", "vg", "ptail", "sb", "vcn",
         "d2", "vcnf", "f2", "o1", "csa", "vcp", "s2"])})

    # ---- reset and pole-zero arrays ---------------------------------------------
    ay = 9.5
    arrays = draw_arrays(top, 0, ay, (left, right))
    mf = arrays["mf"]
    cx, cy = arrays["cf"]

    # ---- gate isolation, in the gap between the arrays and the input pair --------
    isolation(top, left, -8, 3.9)

    # ---- CSA --------------------------------------------------------------------
    finger = CSA_CORE["M1"][1] / CSA_CORE["M1"][3]
    pair_y = -0.5 - 3.4 - finger
    pieces_width = 2 * span(CSA_CORE["M1"][2], 1) + 2 * PAIR_PIECES * span(CSA_CORE["M1"][2], CSA_CORE["M1"][3] // PAIR_PIECES)
    pair_x = (width - pieces_width - (2 * PAIR_PIECES + 1) * 0.6) / 2
    in_y, _ = pair(top, ("M1", "M2"), pair_x, pair_y, left)
    csa_bottom = stack(top, CSA_CORE, CSA_ROWS, 0, width, pair_y - 2.9, (left, right), SPLIT)

    # input: Mf drain and Cf bottom plate down to the pair's gate rail
    wire(top, "metal4", mf.strips[1], mf.y + 1.0, mf.strips[1], in_y, 0.6)
    via(top, "metal2", "metal4", mf.strips[1], in_y)
    label(top, "metal4", "in", mf.strips[1] - 0.3, in_y + 3, mf.strips[1] + 0.3, in_y + 4)

    # csafb: Mf source and Cf top plate meet below the arrays
    join_y = ay - 7
    wire(top, "topmetal2", cx, cy, cx, join_y, 2.0)
    via(top, "metal4", "topmetal2", cx, join_y, 3.0, 3.0)
    wire(top, "metal4", mf.x + 1.0, mf.y - 0.95, mf.x + 1.0, join_y, 0.6)
    wire(top, "metal4", mf.x + 1.0, join_y, cx, join_y, 0.6)
    label(top, "metal4", "csafb", mf.x + 0.7, join_y + 1, mf.x + 1.3, join_y + 2)

    # compensation capacitor over the sinks: o1 on top, vss below
    cc_x, cc_y = 20, pair_y - 8 - CSA_CC
    place(top, pcell("cmim", w=f"{CSA_CC}u", l=f"{CSA_CC}u"), cc_x, cc_y)
    wire(top, "metal5", left.x["vss"], cc_y + 5, cc_x, cc_y + 5, 1.0)
    via(top, "metal3", "metal5", left.x["vss"], cc_y + 5)
    left.reach("vss", cc_y + 5)
    wire(top, "topmetal1", left.x["o1"], cc_y + CSA_CC - 5, cc_x + 5, cc_y + CSA_CC - 5, 2.0)
    via(top, "metal3", "metal4", left.x["o1"], cc_y + CSA_CC - 5)
    via(top, "metal4", "topmetal1", left.x["o1"], cc_y + CSA_CC - 5, 1.0, 1.0)
    left.reach("o1", cc_y + CSA_CC - 5)

    # ---- pole-zero network resistors and capacitors ------------------------------
    res_y = arrays["top"] - RB_PIECE - 0.5
    pzfb, junction, far_end, res_right = resistors(top, px, res_y)
    pzc_top = res_y - 9
    pzc_bottom = stack(top, {**PZC_AMP, **CSA_CORE}, PZC_ROWS + CSA_SIDE_ROWS, pzc_devices,
                       pzc_devices + pzc_width, pzc_top, (pzc_left, pzc_right), SPLIT)

    # vg: resistor junction, array and the pole-zero amplifier
    wire(top, "metal2", junction[0], junction[1], junction[0], res_y - 2, 0.4)
    via(top, "metal1", "metal2", junction[0], junction[1])
    wire(top, "metal2", pzc_left.x["vg"], res_y - 2, junction[0], res_y - 2, 0.4)
    pzc_left.land("vg", res_y - 2)
    vg_y = res_y - 4
    wire(top, "metal4", right.x["vg"], vg_y, pzc_left.x["vg"], vg_y, 0.6)
    for bank in (right, pzc_left):
        via(top, "metal3", "metal4", bank.x["vg"], vg_y)
        bank.reach("vg", vg_y)

    # Rb to vss
    via(top, "metal1", "metal4", far_end[0], far_end[1])
    wire(top, "metal4", far_end[0], far_end[1], far_end[0], res_y - 3, 0.6)
    wire(top, "metal4", pzc_right.x["vss"], res_y - 3, far_end[0], res_y - 3, 0.6)
    via(top, "metal3", "metal4", pzc_right.x["vss"], res_y - 3)
    pzc_right.reach("vss", res_y - 3)

    # Cs: pzfb on top, vg below
    cs_x, cs_y = px + 5, res_y + 5
    place(top, pcell("cmim", w=f"{PZC_CS}u", l=f"{PZC_CS}u"), cs_x, cs_y)
    pzfb_y = pzfb[1] - 0.9
    box(top, "metal1", pzfb[0] - 0.23, pzfb_y - 0.2, pzfb[0] + 0.23, pzfb[1])
    via(top, "metal1", "metal5", pzfb[0], pzfb_y, 0.46, 0.4)
    via(top, "metal5", "topmetal1", pzfb[0], pzfb_y, 1.0, 1.0)
    wire(top, "topmetal1", pzfb[0], pzfb_y, pzfb[0], cs_y + 5, 2.0)
    wire(top, "topmetal1", pzfb[0], cs_y + 5, cs_x + 5, cs_y + 5, 2.0)
    label(top, "metal1", "pzfb", pzfb[0] - 0.23, pzfb[1] - 0.15, pzfb[0] + 0.23, pzfb[1] + 0.15)
    via(top, "metal1", "metal5", junction[0], junction[1], 0.6, 0.4)
    box(top, "metal5", junction[0] - 0.3, junction[1] - 0.2, cs_x + 10, cs_y + 5)

    # Cc of the amplifier: x on top, cz below, then Rz to pz
    cc_x2, cc_y2 = cs_x + PZC_CS + 8, res_y + 5
    place(top, pcell("cmim", w=f"{PZC_CC}u", l=f"{PZC_CC}u"), cc_x2, cc_y2)
    rz = pcell("rppd", w=f"{PZC_RZ[0]}u", l=f"{PZC_RZ[1]}u", b=0)
    rz_x = res_right + 2
    place(top, rz, rz_x, res_y)
    rz_top = (rz_x + PZC_RZ[0] / 2, res_y + PZC_RZ[1] + 0.28)
    rz_bottom = (rz_x + PZC_RZ[0] / 2, res_y - 0.28)
    via(top, "metal1", "metal5", rz_top[0], rz_top[1], 0.8, 0.4)
    wire(top, "metal5", cc_x2 + PZC_CC, rz_top[1], rz_top[0], rz_top[1], 1.0)

    # pz: Rz bottom to both pz lines
    via(top, "metal1", "metal2", rz_bottom[0], rz_bottom[1], 0.8, 0.4)
    wire(top, "metal2", rz_bottom[0], rz_bottom[1], rz_bottom[0], res_y - 6, 0.4)
    wire(top, "metal2", pzc_left.x["pz"], res_y - 6, rz_bottom[0], res_y - 6, 0.4)
    for bank in (pzc_left, pzc_right):
        bank.land("pz", res_y - 6)
    label(top, "metal2", "pz", rz_bottom[0] - 0.2, res_y - 5, rz_bottom[0] + 0.2, res_y - 4)

    # x: Cc top plate to the amplifier's x lines
    x_y = res_y - 8
    via(top, "metal3", "metal4", pzc_left.x["x"], x_y)
    via(top, "metal4", "topmetal1", pzc_left.x["x"], x_y, 1.0, 1.0)
    pzc_left.reach("x", x_y)
    wire(top, "topmetal1", pzc_left.x["x"], x_y, cc_x2 + 5, x_y, 2.0)
    wire(top, "topmetal1", cc_x2 + 5, x_y, cc_x2 + 5, cc_y2 + 5, 2.0)

    # ---- shared lines --------------------------------------------------------------
    bus = Bus(top, min(csa_bottom, pzc_bottom) - 1.5)
    every = [left, right, pzc_left, pzc_right]
    for net in ("vdd", "vss", "vcp", "vcnf", "f1", "f2", "o1", "d2", "s1", "s2", "vsnf", "vbpf"):
        bus.join(net, every)
    bus.join("csa", [right, pzc_left, pzc_right])
    for net in ("tc", "vbp", "pz", "x", "db", "vg", "ptail", "vcn"):
        bus.join(net, [pzc_left, pzc_right])

    # ---- ports -----------------------------------------------------------------------
    for bank, nets in ((left, ["csa", "vdd", "vss", "vbpf", "vsnf"]),
                       (pzc_left, ["vbp", "vcn", "vcp", "vcnf"])):
        for net in nets:
            x = bank.x[net]
            y = bank.span[net][0] + 0.5
            label(top, "metal3", net, x - 0.25, y, x + 0.25, y + 1.0)

    # Both references end on the gate rails that they feed, so neither runs along
    # the banks or the bus past the other amplifier's nodes.
    for bank, net in ((left, "vref"), (pzc_left, "vrefpz")):
        x, y = bank.x[net], bank.span[net][0]
        label(top, "metal3", net, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    for bank in (left, right, pzc_left, pzc_right):
        bank.draw()
    return top


if __name__ == "__main__":
    write(main(), OUTPUT)
