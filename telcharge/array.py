# ------------------------------------------------------------------------------
# array.py : sixteen-pixel transient and power-up figures
# ------------------------------------------------------------------------------
import re
import sys

import numpy as np

from telcharge.measure import (ELECTRON, FULL_SCALE, MeasureError, baseline, check_drift, injected_charge, need,
                               polarity_of, read_values, read_wave, command_line, shaped_pulse)
from telcharge.supply import POWERUP_BAND, START_LIMIT, event_gain, settle_time

IDLE = re.compile(r"^idle(\d+)$")
OUTPUT = re.compile(r"^out(\d+)$")


def numbered(wave, pattern, what):
    """Signals whose names match pattern, by their number, which must run from
    the first without a gap."""
    found = {int(match[1]): name for name in wave if (match := pattern.match(name))}
    if not found:
        raise MeasureError(f"wave.txt: no {what} signals")
    first = min(found)
    if sorted(found) != list(range(first, first + len(found))):
        raise MeasureError(f"wave.txt: the {what} signals are numbered {sorted(found)}, with a gap")
    return [(number, found[number]) for number in sorted(found)]


# ------------------------------------------------------------------------------
# One pixel hit, the others idle
# ------------------------------------------------------------------------------
def bench_array_transient(folder):
    """Largest excursion of any idle pixel from its own baseline while the first
    pixel takes a pulse, against that pulse."""
    values = read_values(folder / "values.txt")
    cinj, t_edge, edge = (need(values, name) for name in ("cinj", "t_edge", "edge"))
    polarity = polarity_of(values)
    wave = read_wave(folder / "wave.txt", ["hit", "qa", "qb"])
    t = wave["time"]

    charge = abs(injected_charge(t, wave["qa"], wave["qb"], cinj, t_edge, edge))
    amplitude, _, _ = shaped_pulse(t, wave["hit"], t_edge, polarity, t[-1], "hit")
    excursions = {}
    for number, name in numbered(wave, IDLE, "idle"):
        level, drift = baseline(t, wave[name], t_edge, name)
        check_drift(drift, amplitude, name)
        excursions[number] = float(np.max(np.abs(wave[name][t > t_edge] - level)))

    worst = max(excursions, key=excursions.get)
    return {
        "crosstalk_pct": 100 * excursions[worst] / amplitude,
        "crosstalk_e": excursions[worst] * charge / amplitude / ELECTRON,
        "worst_pixel": float(worst),
        "idle_pixels": float(len(excursions)),
        "idle_mv": excursions[worst] * 1e3,
        "gain_mv_fc": amplitude * 1e3 / (charge * 1e15),
    }


# ------------------------------------------------------------------------------
# Power-up of every pixel
# ------------------------------------------------------------------------------
# an output's level at the event counts as settled once it has held for this long
HELD = 100e-6


def bench_array_powerup(folder):
    """Settling of every pixel's output baseline into 1% of full scale of its
    level at the end of the wait, after a ramp from 0 V, and the gain of the
    first pixel's event that follows. The sixteen-pixel operating point needs
    a shunt on every node that moves the outputs by tens of mV, so it is not
    the target; its distance from the settled level is printed instead."""
    values = read_values(folder / "values.txt")
    ramp_end = need(values, "t_ramp_end")
    starts = [name for name in values if name.startswith("start_")]
    if not starts:
        raise MeasureError("values.txt: no start_ values to show the transient starts from zero")
    for name in starts:
        if abs(need(values, name)) > START_LIMIT:
            raise MeasureError(f"{name} = {need(values, name):.4g} V, so the transient does not start from zero")
    wave = read_wave(folder / "wave.txt", ["out0", "qa", "qb"])
    t = wave["time"]

    gain, charge, t_edge = event_gain(t, {**wave, "out": wave["out0"]}, values)
    band = POWERUP_BAND * gain * FULL_SCALE
    before = t < t_edge
    if np.count_nonzero(before) < 4 or t[before][-1] <= ramp_end:
        raise MeasureError("wave.txt: no record between the ramp and the event")

    figures = {}
    offsets = []
    for number, name in numbered(wave, OUTPUT, "out"):
        final = wave[name][before][-1]
        offsets.append(abs(final - need(values, f"op_{name}")))
        settled = settle_time(t[before], wave[name][before], final, band, f"{name} before the event")
        if settled > t_edge - HELD:
            raise MeasureError(f"{name}: settles at {settled * 1e6:.6g} us, less than {HELD * 1e6:.0f} us "
                               "before the event, so its level there is no settled one")
        figures[f"settle_{name}_us"] = max(0.0, settled - ramp_end) * 1e6

    slowest = max(figures, key=figures.get)
    return {
        "settle_us": figures[slowest],
        "slowest_pixel": float(OUTPUT.match(slowest[len("settle_"):-len("_us")])[1]),
        "gain_mv_fc": gain * 1e3 / 1e15,
        "charge_fc": charge * 1e15,
        "band_mv": band * 1e3,
        "op_offset_mv": max(offsets) * 1e3,
        **figures,
    }


BENCHES = {
    "transient": bench_array_transient,
    "powerup": bench_array_powerup,
}


def main(argv=None):
    return command_line("array", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
