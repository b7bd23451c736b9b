# ------------------------------------------------------------------------------
# drawing.py : layout primitives shared by the cell scripts
# ------------------------------------------------------------------------------
import os

import pya

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "psd": (14, 0), "metal2": (10, 0), "via1": (19, 0), "metal3": (30, 0), "via2": (29, 0),
    "metal4": (50, 0), "via3": (49, 0), "metal5": (67, 0), "via4": (66, 0), "nwell": (31, 0),
    "thickgateox": (44, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0),
    "topmetal2": (134, 0), "salblock": (28, 0), "extblock": (111, 0),
}
PIN = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2), "metal5": (67, 2),
       "topmetal1": (126, 2), "topmetal2": (134, 2)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]

# cut size, cut space, enclosure below, enclosure above
CUT_RULES = {
    "via1": (0.19, 0.29, 0.05, 0.05), "via2": (0.19, 0.29, 0.05, 0.05),
    "via3": (0.19, 0.29, 0.05, 0.05), "via4": (0.19, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.1, 0.42), "topvia2": (0.9, 1.06, 0.5, 0.5),
}
WIDTH = {"metal1": 0.16, "metal2": 0.2, "metal3": 0.2, "metal4": 0.2, "metal5": 0.2,
         "topmetal1": 1.64, "topmetal2": 2.0}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
pin_index = {name: layout.layer(*number) for name, number in PIN.items()}
variants = {}


# ==============================================================================
# Drawing primitives
# ==============================================================================
def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, layer, x1, y1, x2, y2, width=None):
    """A straight wire between two points, horizontal or vertical."""
    half = (width or WIDTH[layer]) / 2
    if x1 != x2 and y1 != y2:
        raise ValueError(f"bent wire on {layer}: ({x1}, {y1}) to ({x2}, {y2})")
    box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def cuts(cell, cut, x1, y1, x2, y2):
    """An array of cuts filling a box, with each metal's enclosure drawn around it."""
    size, space, below, above = CUT_RULES[cut]
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * pitch, y0 + j * pitch
            box(cell, cut, x, y, x + size, y + size)
    lower = METALS[CUTS.index(cut)]
    upper = METALS[CUTS.index(cut) + 1]
    xa, ya = x0, y0
    xb, yb = x0 + (columns - 1) * pitch + size, y0 + (rows - 1) * pitch + size
    box(cell, lower, xa - below, ya - below, xb + below, yb + below)
    box(cell, upper, xa - above, ya - above, xb + above, yb + above)


def via(cell, bottom, top, x, y, w=0.4, h=0.4):
    """A stack of cuts centred on (x, y) from metal bottom to metal top, with pads of at least w x h."""
    for level in range(METALS.index(bottom), METALS.index(top)):
        cut = CUTS[level]
        size = CUT_RULES[cut][0]
        half_w, half_h = max(w, size) / 2, max(h, size) / 2
        cuts(cell, cut, x - half_w, y - half_h, x + half_w, y + half_h)
        for metal in (METALS[level], METALS[level + 1]):
            box(cell, metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def label(cell, layer, text, x1, y1, x2, y2):
    cell.shapes(pin_index[layer]).insert(pya.DBox(x1, y1, x2, y2))
    cell.shapes(pin_index[layer]).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def pcell(name, **params):
    """One variant of a kit PCell, made once and reused."""
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        device = layout.create_cell(name, "SG13_dev", params)
        if device is None:
            raise RuntimeError(f"no PCell {name} in SG13_dev")
        variants[key] = device
    return variants[key]


def place(cell, device, x, y):
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))


def shapes_of(device, layer):
    found = []
    iterator = device.begin_shapes_rec(index[layer])
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


# ==============================================================================
# Transistors
# ==============================================================================
TAP_LOW, TAP_HIGH = -1.2, -0.7
BAR_LOW, BAR_HIGH = 0.25, 0.85


class Mos:
    """One kit transistor with its gate bar, body tap and strip positions."""

    def __init__(self, cell, kind, w, l, ng, x, y, tap=True, well=True):
        self.cell, self.x, self.y = cell, x, y
        self.finger = round(w / ng, 3)
        device = pcell("pmosHV" if kind == "p" else "nmosHV", w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        place(cell, device, x, y)
        self.strips = sorted((s.center().x + x) for s in shapes_of(device, "metal1")
                             if abs(s.height() - self.finger) < 1e-3)
        self.gates = sorted({(s.left + x, s.right + x) for s in shapes_of(device, "gatpoly")})
        self.right = x + max(s.right for s in shapes_of(device, "activ"))
        if len(self.strips) != ng + 1 or len(self.gates) != ng:
            raise RuntimeError(f"{kind}mos w={w} ng={ng}: {len(self.strips)} strips, {len(self.gates)} gates")
        self.top = y + self.finger

        # gate bar
        left, right = self.gates[0][0], self.gates[-1][1]
        for g1, g2 in self.gates:
            box(cell, "gatpoly", g1, self.top, g2, self.top + BAR_HIGH)
        box(cell, "gatpoly", left, self.top + BAR_LOW, right, self.top + BAR_HIGH)
        count = max(1, int((right - left - 0.3) / 0.4) + 1)
        x0 = (left + right) / 2 - (count - 1) * 0.2
        for i in range(count):
            cx = x0 + i * 0.4
            box(cell, "cont", cx - 0.08, self.top + 0.47, cx + 0.08, self.top + 0.63)
        box(cell, "metal1", min(left, x0 - 0.13), self.top + 0.35, max(right, x0 + (count - 1) * 0.4 + 0.13),
            self.top + 0.75)
        self.gate_y = self.top + 0.55
        self.gate_span = (left, right)

        # body tap
        if tap:
            tap_row(cell, kind, x, self.right, y + TAP_LOW, y + TAP_HIGH)
            self.tap_y = y + (TAP_LOW + TAP_HIGH) / 2
        low = y + (TAP_LOW - 0.65 if tap else -0.62)
        if kind == "p" and well:
            box(cell, "nwell", x - 0.62, low, self.right + 0.62, self.top + 0.62)
        box(cell, "thickgateox", x - 0.62, low, self.right + 0.62, self.top + BAR_HIGH + 0.35)

    def rail_y(self, which):
        margin = max(0.3, 0.3 * self.finger)
        return {"s": self.y + margin, "d": self.top - margin, "g": self.gate_y, "b": self.tap_y}[which]

    def terminal(self, which, to_x):
        """Join the strips of one terminal with a metal2 rail that runs to to_x."""
        y = self.rail_y(which)
        if which in "sd":
            picked = self.strips[0 if which == "s" else 1::2]
            for sx in picked:
                strip_via(self.cell, sx, y)
            span = (picked[0], picked[-1])
        elif which == "g":
            left, right = self.gate_span
            mid = (left + right) / 2
            half = max(0.095, (right - left) / 2 - 0.2)
            cuts(self.cell, "via1", mid - half, y - 0.095, mid + half, y + 0.095)
            span = (left, right)
        else:
            cuts(self.cell, "via1", self.x + 0.2, y - 0.095, self.right - 0.2, y + 0.095)
            span = (self.x, self.right)
        wire(self.cell, "metal2", min(span[0], to_x), y, max(span[1], to_x), y, 0.4)
        return y


def tap_row(cell, kind, x1, x2, y1, y2):
    """A body tap strip with contacts, covered by metal1."""
    box(cell, "activ", x1, y1, x2, y2)
    count = int((x2 - x1 - 0.3) / 0.36) + 1
    x0 = (x1 + x2) / 2 - (count - 1) * 0.18
    for i in range(count):
        cx = x0 + i * 0.36
        box(cell, "cont", cx - 0.08, (y1 + y2) / 2 - 0.08, cx + 0.08, (y1 + y2) / 2 + 0.08)
    box(cell, "metal1", x1, y1, x2, y2)
    if kind == "n":
        box(cell, "psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


def strip_via(cell, x, y):
    """Metal1 pad and via1 on a source or drain strip."""
    box(cell, "metal1", x - 0.145, y - 0.2, x + 0.145, y + 0.2)
    cuts(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Bank:
    """Vertical metal3 lines, one a net, that the metal2 rails of a block land on."""

    def __init__(self, cell, places, width=0.5):
        self.cell, self.x, self.width = cell, dict(places), width
        self.span = {}

    def land(self, net, y):
        via(self.cell, "metal2", "metal3", self.x[net], y)
        self.reach(net, y)

    def reach(self, net, y):
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))

    def draw(self):
        for net, (low, high) in self.span.items():
            wire(self.cell, "metal3", self.x[net], low, self.x[net], high, self.width)



# ==============================================================================
# Rows of devices on banks
# ==============================================================================
def span(l, ng):
    return ng * (l + 0.38) + 0.3


def piece_of(table, entry, split=None):
    """A device of the table, or piece k of it for an entry "name:k"."""
    name, _, piece = entry.partition(":")
    kind, w, l, ng, *nets = table[name]
    if piece:
        count = (split or {})[name]
        if ng % count:
            raise ValueError(f"{name}: ng={ng} does not split into {count} pieces")
        w, ng = w / count, ng // count
    return kind, w, l, ng, nets


def stack(cell, table, rows, x_left, x_right, y_top, banks, split=None):
    """Rows of devices from y_top down; the first of a row lands on banks[0], a second on banks[1]."""
    y = y_top
    for row in rows:
        finger = max(piece_of(table, entry, split)[1] / piece_of(table, entry, split)[3] for entry in row)
        y -= finger + 1.6
        for side, entry in enumerate(row):
            kind, w, l, ng, nets = piece_of(table, entry, split)
            x = x_left if side == 0 else x_right - span(l, ng)
            device = Mos(cell, kind, w, l, ng, x, y)
            bank = banks[side]
            for terminal, net in zip("dgsb", nets):
                bank.land(net, device.terminal(terminal, bank.x[net]))
        y -= 2.9
    return y


class Bus:
    """Metal4 lines below the blocks that join the pieces of a net on different banks."""

    def __init__(self, cell, top):
        self.cell, self.top, self.slots = cell, top, []

    def join(self, net, banks):
        banks = [bank for bank in banks if net in bank.x]
        xs = [bank.x[net] for bank in banks]
        x1, x2 = min(xs), max(xs)
        for k, used in enumerate(self.slots):
            if all(x2 + 1 < a or x1 - 1 > b for a, b in used):
                break
        else:
            k = len(self.slots)
            self.slots.append([])
        self.slots[k].append((x1, x2))
        y = self.top - 0.9 * k
        wire(self.cell, "metal4", x1, y, x2, y, 0.6)
        for bank in banks:
            via(self.cell, "metal3", "metal4", bank.x[net], y)
            bank.reach(net, y)
        return y



def write(cell, path):
    """Write one top cell and the PCell variants under it."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)


# ==============================================================================
# Resistor chains
# ==============================================================================
def chain(cell, x0, y0, lengths, w=0.5, pitch=1.0, first_top=True):
    """rppd pieces in series on a pitch, each metal1 jumper joining two heads at one height.

    Jumper k joins pieces k and k+1, at their top ends when k is even and first_top
    is set (at their bottom ends otherwise, alternating). Pieces of unequal length
    are staggered so that the two heads of every jumper line up; the lowest piece
    starts at y0. Returns the pieces as (x, y, l) and the head centres: "start"
    (the free end of the first piece), "end" (of the last) and "jumpers" (one a
    jumper, at the middle of its metal1).
    """
    top = [(k % 2 == 0) == first_top for k in range(len(lengths) - 1)]
    bottoms = [0.0]
    for k in range(len(lengths) - 1):
        bottoms.append(bottoms[k] + (lengths[k] - lengths[k + 1] if top[k] else 0.0))
    low = min(bottoms)
    pieces = [(x0 + k * pitch, round(y0 + b - low, 4), l) for k, (b, l) in enumerate(zip(bottoms, lengths))]

    jumpers = []
    for k, (x, y, l) in enumerate(pieces):
        place(cell, pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b=0), x, y)
        if k + 1 < len(pieces):
            hy = y + l + 0.28 if top[k] else y - 0.28
            box(cell, "metal1", x + 0.02, hy - 0.15, x + pitch + w - 0.02, hy + 0.15)
            jumpers.append((x + (pitch + w) / 2, hy))
            # implant, block and salicide block across the gap, where both pieces stand
            nx, ny, nl = pieces[k + 1]
            a, b = max(y, ny) - 0.61, min(y + l, ny + nl) + 0.61
            for layer, grow in (("psd", 0.18), ("extblock", 0.18)):
                box(cell, layer, x - grow, a, nx + w + grow, b)
            box(cell, "salblock", x - 0.2, a + 0.61, nx + w + 0.2, b - 0.61)

    def head(k, at_top):
        x, y, l = pieces[k]
        return (x + w / 2, y + l + 0.28 if at_top else y - 0.28)

    first_free_top = not top[0] if len(top) else False
    last_free_top = not top[-1] if len(top) else True
    return {"pieces": pieces, "jumpers": jumpers,
            "start": head(0, first_free_top), "end": head(len(pieces) - 1, last_free_top)}
