#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pzc_bank.py : writes the pole-zero unit bank into spice/pzc.spice
# ------------------------------------------------------------------------------
"""Rewrite the lines between the bank markers of spice/pzc.spice.

The bank is N separate copies of the CSA's reset transistor. They are
separate instances because copies made with m share one
mismatch draw. Run from the project root: python3 tools/pzc_bank.py [--check]
"""
import pathlib
import sys

UNITS = 200
BEGIN = "* ---- unit bank begin (written by tools/pzc_bank.py, do not edit) --------\n"
END = "* ---- unit bank end -------------------------------------------------------\n"
PATH = pathlib.Path(__file__).resolve().parent.parent / "spice" / "pzc.spice"


def bank(units=UNITS):
    lines = []
    for index in range(units):
        lines.append(f"XMpz{index:03d} vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u\n")
    return "".join(lines)


def rewrite(text):
    head, sep, rest = text.partition(BEGIN)
    if not sep:
        raise SystemExit("pzc_bank: begin marker not found")
    _, sep, tail = rest.partition(END)
    if not sep:
        raise SystemExit("pzc_bank: end marker not found")
    return head + BEGIN + bank() + END + tail


def main(argv):
    text = PATH.read_text()
    new = rewrite(text)
    if "--check" in argv:
        if new != text:
            print("pzc_bank: spice/pzc.spice is out of date; run tools/pzc_bank.py", file=sys.stderr)
            return 1
        return 0
    PATH.write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
