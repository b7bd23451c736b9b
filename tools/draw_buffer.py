# ------------------------------------------------------------------------------
# draw_buffer.py : layout of the output source follower
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Bank, label, layout, stack, write  # noqa: E402

OUTPUT = "build/gds/buffer.gds"

# ==============================================================================
# Devices
# ==============================================================================
# name, type, w, l, ng, drain, gate, source, body, as in the block's netlist
BUFFER = {
    "XMF": ("n", 80, 1, 8, "vdd", "in", "out", "vss"),
    "XMS": ("n", 16, 2, 8, "out", "vbn", "vss", "vss"),
}
ROWS = [["XMF"], ["XMS"]]
PORTS = ["in", "out", "vbn", "vdd", "vss"]


# ==============================================================================
# Top level
# ==============================================================================
def main():
    top = layout.create_cell("buffer")
    bank = Bank(top, {net: -1.5 - 0.8 * k for k, net in enumerate(PORTS)})
    bottom = stack(top, BUFFER, ROWS, 0, 0, 0, (bank, bank))

    # Every port line runs the cell's full height, so the level above can
    # reach it from either edge.
    for net in PORTS:
        bank.reach(net, bottom + 1.0)
        bank.reach(net, -0.5)
        x = bank.x[net]
        label(top, "metal3", net, x - 0.25, bottom + 1.0, x + 0.25, bottom + 2.0)
    bank.draw()
    return top


if __name__ == "__main__":
    write(main(), OUTPUT)
