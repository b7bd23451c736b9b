# ------------------------------------------------------------------------------
# lines.py : array drops on vref and vrefpz, and the output shift
# ------------------------------------------------------------------------------
import sys

import numpy as np

from telcharge.measure import MeasureError, need, read_table, read_values, command_line

PIXELS = 16
SWEEP = "v-sweep"
LINES = ("vref", "vrefpz")
SLOPE_SPAN = 1e-3


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
def read_sweep(path, name):
    """Swept offset and one vector of a dc sweep written by wrdata."""
    names, data = read_table(path, SWEEP)
    if names.count(name) != 1:
        raise MeasureError(f"{path}: needs exactly one column {name}, header is {' '.join(names)}")
    offsets = data[:, 0]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError(f"{path}: the swept offset must rise at every point")
    return offsets, data[:, names.index(name)]


def value_at(offsets, values, offset, what):
    if not offsets[0] <= offset <= offsets[-1]:
        raise MeasureError(
            f"{what}: {offset * 1e3:.4g} mV is outside the swept {offsets[0] * 1e3:.4g}..{offsets[-1] * 1e3:.4g} mV")
    return float(np.interp(offset, offsets, values))


def offset_at(offsets, currents, current, what):
    """Offset (vraw minus the line) at which the line carries this current."""
    if len(offsets) != len(currents) or len(offsets) < 2:
        raise MeasureError(f"{what}: the I-V curve needs two or more points of offset and current")
    if not np.all(np.isfinite(currents)) or not np.isfinite(current):
        raise MeasureError(f"{what}: the current is not finite")
    if np.any(np.diff(currents) <= 0):
        raise MeasureError(f"{what}: the line current does not rise with the offset at every point")
    if not currents[0] <= current <= currents[-1]:
        raise MeasureError(
            f"{what}: {current * 1e12:.4g} pA is outside the swept "
            f"{currents[0] * 1e12:.4g}..{currents[-1] * 1e12:.4g} pA")
    return float(np.interp(current, currents, offsets))


def line_drop(offsets, currents, pixel_current, what, pixels=PIXELS):
    """The line's move from its unloaded level when every pixel draws pixel_current.

    The unloaded line stands a little off vraw (the bypass switch's own leakage),
    so the drop is taken from the offset at zero current, not from zero offset.
    """
    if pixels < 1:
        raise MeasureError(f"{what}: {pixels} pixels")
    return offset_at(offsets, currents, pixels * pixel_current, what) - offset_at(offsets, currents, 0.0, what)


def line_resistance(offsets, currents, what):
    """Small-signal resistance of the line around its unloaded level."""
    center = offset_at(offsets, currents, 0.0, what)
    low = value_at(offsets, currents, center - SLOPE_SPAN, what)
    high = value_at(offsets, currents, center + SLOPE_SPAN, what)
    return 2 * SLOPE_SPAN / (high - low)


def output_shift(offsets, shifts, drop, what):
    """Output of the pixel whose taps sit drop below the undisturbed level, less
    that of the pixel at the undisturbed level, from a swept table."""
    return value_at(offsets, shifts, drop, what) - value_at(offsets, shifts, 0.0, what)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def bench_lines(folder):
    values = read_values(folder / "values.txt")
    figures = {}
    shift = 0.0
    for line in LINES:
        current = need(values, f"{line}_pa") * 1e-12
        offsets, currents = read_sweep(folder / f"curve_{line}.txt", "line")
        drop = line_drop(offsets, currents, current, f"{line} curve")
        tap_offsets, shifts = read_sweep(folder / f"shift_{line}.txt", "shift")

        # The two drops are a few millivolts at most, so their shifts add.
        shift += output_shift(tap_offsets, shifts, drop, f"{line} shift")
        figures[f"{line}_pixel_fa"] = current * 1e15
        figures[f"{line}_line_gohm"] = line_resistance(offsets, currents, f"{line} curve") * 1e-9
        figures[f"{line}_drop_signed_mv"] = drop * 1e3
        figures[f"array_{line}_drop_mv"] = abs(drop) * 1e3

    figures["out_shift_signed_mv"] = shift * 1e3
    figures["array_out_shift_mv"] = abs(shift) * 1e3
    return figures


def main(argv=None):
    return command_line("lines", {"lines": bench_lines}, argv)


if __name__ == "__main__":
    sys.exit(main())
