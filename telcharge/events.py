# ------------------------------------------------------------------------------
# events.py : idle pixel beside overloaded and simultaneous hits
# ------------------------------------------------------------------------------
import sys

import numpy as np

from telcharge.measure import (ELECTRON, MeasureError, injected_charge, need, polarity_of, read_values,
                               read_wave, refined_peak, command_line, window_mean)

QUIET_SPAN = 1e-6
OVERLOAD_ELECTRONS = 150000
OVERLOAD_TOLERANCE = 0.01


def quiet_level(t, v, t_edge, what):
    """Mean of v over the QUIET_SPAN before t_edge, and its change from the
    first half of that span to the second."""
    middle = t_edge - QUIET_SPAN / 2
    first = window_mean(t, v, t_edge - QUIET_SPAN, middle, f"the {what} baseline")
    second = window_mean(t, v, middle, t_edge, f"the {what} baseline")
    return (first + second) / 2, second - first


def excursion_after(t, v, level, start, stop):
    """Largest distance of v from level, either polarity, in (start, stop]."""
    inside = (t > start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 samples between {start * 1e6:.4g} and {stop * 1e6:.4g} us")
    return float(np.max(np.abs(v[inside] - level)))


def check_quiet(drift, amplitude, what):
    limit = max(1e-3 * amplitude, 1e-4)
    if abs(drift) > limit:
        raise MeasureError(f"{what}: baseline moves {drift * 1e3:.4g} mV before the edge, limit {limit * 1e3:.4g} mV")


def bench_overload(folder):
    """Largest excursion of the idle pixel, either polarity, from its own
    baseline between the overload of its neighbour and its own test pulse, in
    input electrons.

    The charge through the overloaded pixel's Cinj must be OVERLOAD_ELECTRONS
    within OVERLOAD_TOLERANCE. The overloaded pixel clips, so its pulse gives
    no gain. The idle pixel's
    own gain is taken instead from a 40000 e- pulse into it once the shared
    lines are back: its peak above its level over the QUIET_SPAN before its
    edge, against the charge through its own Cinj."""
    values = read_values(folder / "values.txt")
    cinj, t_overload, t_gain, edge = (need(values, name) for name in ("cinj", "t_overload", "t_gain", "edge"))
    polarity = polarity_of(values)
    if t_gain <= t_overload + edge:
        raise MeasureError(f"values.txt: the test pulse at {t_gain * 1e6:.4g} us does not follow the overload "
                           f"at {t_overload * 1e6:.4g} us")
    wave = read_wave(folder / "wave.txt", ["idle", "overload_a", "overload_b", "gain_a", "gain_b"])
    t, idle = wave["time"], wave["idle"]

    overload = polarity * injected_charge(t, wave["overload_a"], wave["overload_b"], cinj, t_overload, edge)
    if abs(overload / ELECTRON / OVERLOAD_ELECTRONS - 1) > OVERLOAD_TOLERANCE:
        raise MeasureError(f"overload: {overload / ELECTRON:.6g} e- went through Cinj, not {OVERLOAD_ELECTRONS} e- "
                           f"of the bench's polarity within {100 * OVERLOAD_TOLERANCE:g} %")
    test = abs(injected_charge(t, wave["gain_a"], wave["gain_b"], cinj, t_gain, edge))

    # own gain
    level, _ = quiet_level(t, idle, t_gain, "test pulse")
    _, amplitude = refined_peak(t, polarity * (idle - level), t_gain, t[-1], "idle test pulse")
    if amplitude <= 0:
        raise MeasureError(f"idle: no test pulse of the expected polarity after {t_gain * 1e6:.4g} us")

    # excursion before the test pulse
    level, drift = quiet_level(t, idle, t_overload, "idle")
    check_quiet(drift, amplitude, "idle")
    excursion = excursion_after(t, idle, level, t_overload, t_gain)

    return {
        "overload_e": excursion * test / amplitude / ELECTRON,
        "overload_mv": excursion * 1e3,
        "overload_charge_e": overload / ELECTRON,
        "idle_gain_mv_fc": amplitude * 1e3 / (test * 1e15),
    }


def bench_simultaneous(folder):
    """Largest excursion of the idle pixel, either polarity, from its own
    baseline while the other pixels on the same bias and filter take one
    charge each at the same instant, against one hit pixel's pulse. Both
    baselines are the QUIET_SPAN before the edge."""
    values = read_values(folder / "values.txt")
    cinj, t_edge, edge = (need(values, name) for name in ("cinj", "t_edge", "edge"))
    polarity = polarity_of(values)
    wave = read_wave(folder / "wave.txt", ["hit", "idle", "qa", "qb"])
    t, hit, idle = wave["time"], wave["hit"], wave["idle"]

    charge = abs(injected_charge(t, wave["qa"], wave["qb"], cinj, t_edge, edge))
    level, drift = quiet_level(t, hit, t_edge, "hit")
    _, amplitude = refined_peak(t, polarity * (hit - level), t_edge, t[-1], "hit")
    if amplitude <= 0:
        raise MeasureError(f"hit: no pulse of the expected polarity after {t_edge * 1e6:.4g} us")
    check_quiet(drift, amplitude, "hit")

    level, drift = quiet_level(t, idle, t_edge, "idle")
    check_quiet(drift, amplitude, "idle")
    excursion = excursion_after(t, idle, level, t_edge, t[-1])
    return {
        "crosstalk_pct": 100 * excursion / amplitude,
        "crosstalk_e": excursion * charge / amplitude / ELECTRON,
        "idle_mv": excursion * 1e3,
        "gain_mv_fc": amplitude * 1e3 / (charge * 1e15),
    }


BENCHES = {"overload": bench_overload, "simultaneous": bench_simultaneous}


def main(argv=None):
    return command_line("events", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
