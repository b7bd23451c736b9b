# ------------------------------------------------------------------------------
# supply.py : start-up, power-up and baseline figures
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

from telcharge.measure import (ELECTRON, FULL_SCALE, PLAIN_NAME, MeasureError, injected_charge, need,
                               polarity_of, read_values, read_wave, command_line, shaped_pulse)

STARTUP_BAND = 0.02
POWERUP_BAND = 0.01
STARTUP_MARGIN = 200e-6
# A start from the nodeset puts nodes at 1 V or more. A node with no dc path
# at zero supply keeps a little of the guess (the CSA output held 0.11 V at
# ss_cold, where its n-well junctions conduct least), so the limit is 0.2 V.
START_LIMIT = 0.2
PICO = 1e-12


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def settle_time(t, v, final, band, what):
    """Time from which v stays within band of final, interpolated at the last exit."""
    if band <= 0:
        raise MeasureError(f"{what}: band of {band:g} has no width")
    outside = np.flatnonzero(np.abs(v - final) > band)
    if outside.size == 0:
        return float(t[0])
    j = outside[-1]
    if j == t.size - 1:
        raise MeasureError(
            f"{what}: ends at {v[-1]:.6g}, outside {final:.6g} +- {band:.3g}, so it never settles in the record")
    edge = final + math.copysign(band, v[j] - final)
    return float(t[j] + (edge - v[j]) / (v[j + 1] - v[j]) * (t[j + 1] - t[j]))


def event_gain(t, wave, values):
    """Gain (V/C) and baseline of one injected event, from the pulse helpers."""
    cinj, t_edge, edge = (need(values, name) for name in ("cinj", "t_edge", "edge"))
    polarity = polarity_of(values)
    charge = abs(injected_charge(t, wave["qa"], wave["qb"], cinj, t_edge, edge))
    amplitude, _, _ = shaped_pulse(t, wave["out"], t_edge, polarity, t[-1], "out")
    return amplitude / charge, charge, t_edge


# ------------------------------------------------------------------------------
# Bias cell start-up
# ------------------------------------------------------------------------------
def bench_startup(folder):
    """Settling of each recorded signal into 2% of its operating-point value."""
    values = read_values(folder / "values.txt")
    ramp_end = need(values, "t_ramp_end")
    wave = read_wave(folder / "wave.txt")
    t = wave.pop("time")
    if not wave:
        raise MeasureError("wave.txt: no signals")
    if t[-1] - t[0] < ramp_end + STARTUP_MARGIN:
        raise MeasureError(
            f"wave.txt: record of {(t[-1] - t[0]) * 1e6:.4g} us is shorter than the ramp plus 200 us")

    figures = {}
    for name, v in wave.items():
        if not PLAIN_NAME.match(name):
            raise MeasureError(f"wave.txt: signal name {name!r} is not a plain name")
        final = need(values, f"op_{name}")
        if abs(final) < 1e-15:
            raise MeasureError(f"op_{name} is zero, no 2% band to settle in")
        settled = settle_time(t, v, final, STARTUP_BAND * abs(final), name)
        figures[f"settle_{name}_us"] = max(0.0, settled - ramp_end) * 1e6
    figures["settle_us"] = max(figures.values())
    return figures


# ------------------------------------------------------------------------------
# Channel power-up
# ------------------------------------------------------------------------------
def bench_powerup(folder):
    """Settling of the output baseline into 1% of full scale of its operating
    point, and the gain of the event that follows."""
    values = read_values(folder / "values.txt")
    ramp_end, final = need(values, "t_ramp_end"), need(values, "op_out")
    starts = [name for name in values if name.startswith("start_")]
    if not starts:
        raise MeasureError("values.txt: no start_ values to show the transient starts from zero")
    for name in starts:
        if abs(need(values, name)) > START_LIMIT:
            raise MeasureError(f"{name} = {need(values, name):.4g} V, so the transient does not start from zero")
    wave = read_wave(folder / "wave.txt", ["out", "qa", "qb"])
    t = wave["time"]

    gain, charge, t_edge = event_gain(t, wave, values)
    band = POWERUP_BAND * gain * FULL_SCALE
    before = t < t_edge
    if np.count_nonzero(before) < 4 or t[before][-1] <= ramp_end:
        raise MeasureError("wave.txt: no record between the ramp and the event")
    settled = settle_time(t[before], wave["out"][before], final, band, "out before the event")
    if settled > t_edge - 5e-6:
        raise MeasureError(
            f"out: settles at {settled * 1e6:.6g} us, inside the 5 us baseline of the event at {t_edge * 1e6:.6g} us")

    return {
        "settle_us": max(0.0, settled - ramp_end) * 1e6,
        "gain_mv_fc": gain * 1e3 / 1e15,
        "charge_fc": charge * 1e15,
        "band_mv": band * 1e3,
    }


# ------------------------------------------------------------------------------
# Idle baseline against supply and leakage
# ------------------------------------------------------------------------------
def bench_baseline(folder):
    values = read_values(folder / "values.txt")
    low, high = need(values, "vdd_low"), need(values, "vdd_high")
    il_low, il_high = need(values, "il_low"), need(values, "il_high")
    if high <= low or il_high <= il_low:
        raise MeasureError("values.txt: the supply and leakage points must rise")
    wave = read_wave(folder / "wave.txt", ["out", "qa", "qb"])
    gain, _, _ = event_gain(wave["time"], wave, values)

    per_volt = (need(values, "out_vdd_high") - need(values, "out_vdd_low")) / (high - low)
    per_amp = (need(values, "out_il_high") - need(values, "out_il_low")) / (il_high - il_low)
    volts_per_electron = gain * ELECTRON
    return {
        "out_vdd_mv_per_v": per_volt * 1e3,
        "out_vdd_e_per_mv": abs(per_volt) * 1e-3 / volts_per_electron,
        "out_leak_mv_per_pa": per_amp * 1e3 * PICO,
        "out_leak_e_per_pa": abs(per_amp) * PICO / volts_per_electron,
        "gain_mv_fc": gain * 1e3 / 1e15,
    }


BENCHES = {
    "startup": bench_startup,
    "powerup": bench_powerup,
    "baseline": bench_baseline,
}


def main(argv=None):
    return command_line("supply", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
