# ------------------------------------------------------------------------------
# measure.py : channel figures from ngspice bench waveforms
# ------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ELECTRON = 1.602176634e-19
FULL_SCALE = 40000 * ELECTRON
BASELINE_SPAN = 5e-6
CHARGE_GAP = 200e-9
EVENT_SPAN = 10e-6
UNDERSHOOT_SPAN = 100e-6
RISE_SPAN = 1e-6
PLAIN_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# File readers
# ------------------------------------------------------------------------------
def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    return lines


def read_values(path):
    """Name to list of raw value strings, from ngspice print lines."""
    values = {}
    for number, line in enumerate(_lines(path), 1):
        name, equals, text = line.partition("=")
        if not equals or not name.strip() or not text.strip():
            raise MeasureError(f"{path}: line {number} is not 'name = value': {line!r}")
        values.setdefault(name.strip(), []).append(text.strip())
    return values


def need(values, name, path="values.txt"):
    texts = values.get(name)
    if not texts:
        raise MeasureError(f"{path}: no value for {name}")
    if len(set(texts)) > 1:
        raise MeasureError(f"{path}: {name} is given {len(texts)} times")
    try:
        value = float(texts[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {texts[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} = {texts[0]} is not finite")
    return value


def read_table(path, scale):
    """Header names and a float array from wrdata output with wr_vecnames and wr_singlescale."""
    lines = _lines(path)
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasureError(f"{path}: first column must be {scale}, header is {lines[0]!r}")
    if len(lines) < 4:
        raise MeasureError(f"{path}: only {len(lines) - 1} data rows")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} does not parse: {line.strip()!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{path}: line {number} holds a non-finite number: {line.strip()!r}")
        rows.append(row)

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} goes backwards (more than one data set?)")
    if data[-1, 0] <= data[0, 0]:
        raise MeasureError(f"{path}: {scale} does not advance")
    return names, data


def read_wave(path, signals=None):
    names, data = read_table(path, "time")
    wave = {}
    for column, name in enumerate(names):
        if name in wave:
            raise MeasureError(f"{path}: signal {name} appears twice")
        wave[name] = data[:, column]
    for name in signals or []:
        if name not in wave:
            raise MeasureError(f"{path}: no signal {name} (has {' '.join(names[1:])})")
    return wave


# ------------------------------------------------------------------------------
# Window helpers
# ------------------------------------------------------------------------------
def require_span(t, start, stop, what):
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"record {t[0] * 1e6:.4g}..{t[-1] * 1e6:.4g} us does not cover "
            f"{start * 1e6:.4g}..{stop * 1e6:.4g} us needed for {what}")


def window_mean(t, v, start, stop, what="a mean"):
    """Time-weighted mean, because ngspice steps are not uniform."""
    require_span(t, start, stop, what)
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(np.diff(tw) * (vw[1:] + vw[:-1]) / 2) / (stop - start))


def refined_peak(t, s, start, stop, what):
    """Largest sample in (start, stop], moved to the vertex of a parabola through its neighbours."""
    index = np.flatnonzero((t > start) & (t <= stop))
    if index.size < 3:
        raise MeasureError(f"{what}: fewer than 3 samples to search for the peak")
    i = index[np.argmax(s[index])]
    if i == index[0] or i == index[-1]:
        raise MeasureError(f"{what}: largest value at the edge of the search window, no peak inside")

    width = t[i + 1] - t[i - 1]
    x = (t[i - 1:i + 2] - t[i]) / width
    a, b, c = np.polyfit(x, s[i - 1:i + 2], 2)
    if a >= 0:
        return float(t[i]), float(s[i])
    vertex = min(max(-b / (2 * a), x[0]), x[2])
    return float(t[i] + vertex * width), float((a * vertex + b) * vertex + c)


def first_crossing(t, s, level, start):
    index = np.flatnonzero((t > start) & (s >= level))
    if index.size == 0:
        raise MeasureError(f"signal never reaches {level:.4g} after {start * 1e6:.4g} us")
    i = index[0]
    if i == 0 or s[i] == s[i - 1]:
        return float(t[i])
    return float(t[i - 1] + (level - s[i - 1]) / (s[i] - s[i - 1]) * (t[i] - t[i - 1]))


# ------------------------------------------------------------------------------
# Charge and pulse
# ------------------------------------------------------------------------------
def injected_charge(t, qa, qb, cinj, t_edge, edge):
    """Charge through Cinj, negative for an electron injection."""
    across = qa - qb
    before = window_mean(t, across, t_edge - CHARGE_GAP, t_edge, "the charge")
    after_start = t_edge + edge + CHARGE_GAP
    after = window_mean(t, across, after_start, after_start + CHARGE_GAP, "the charge")
    charge = cinj * (after - before)
    if charge == 0:
        raise MeasureError(f"no injection step at {t_edge * 1e6:.4g} us")
    return charge


def baseline(t, v, t_edge, what):
    middle = t_edge - BASELINE_SPAN / 2
    first = window_mean(t, v, t_edge - BASELINE_SPAN, middle, f"the {what} baseline")
    second = window_mean(t, v, middle, t_edge, f"the {what} baseline")
    return (first + second) / 2, second - first


def check_drift(drift, amplitude, what):
    limit = max(1e-3 * amplitude, 1e-4)
    if abs(drift) > limit:
        raise MeasureError(
            f"{what}: baseline moves {drift * 1e3:.4g} mV across its 5 us window, "
            f"limit {limit * 1e3:.4g} mV")


def shaped_pulse(t, v, t_edge, polarity, stop, what):
    """Amplitude (V), peak time and the polarity-corrected signal of one pulse."""
    level, drift = baseline(t, v, t_edge, what)
    s = polarity * (v - level)
    t_peak, amplitude = refined_peak(t, s, t_edge, stop, what)
    if amplitude <= 0:
        raise MeasureError(f"{what}: no pulse of the expected polarity after {t_edge * 1e6:.4g} us")
    check_drift(drift, amplitude, what)
    return amplitude, t_peak, s


def step_rise(t, v, t_edge):
    level, drift = baseline(t, v, t_edge, "csa")
    s = v - level
    require_span(t, t_edge, t_edge + RISE_SPAN, "the csa step")
    after = (t > t_edge) & (t <= t_edge + RISE_SPAN)
    top = float(np.max(s[after]))
    if top <= 0:
        raise MeasureError("csa: no positive step after the edge")
    check_drift(drift, top, "csa")
    return first_crossing(t, s, 0.9 * top, t_edge) - first_crossing(t, s, 0.1 * top, t_edge)


def step_height(t, v, t_edge):
    """Largest rise of a step within 1 us of its edge, above the 5 us baseline before it."""
    level, drift = baseline(t, v, t_edge, "csa")
    require_span(t, t_edge, t_edge + RISE_SPAN, "the csa step")
    after = (t > t_edge) & (t <= t_edge + RISE_SPAN)
    top = float(np.max(v[after] - level))
    if top <= 0:
        raise MeasureError("csa: no positive step after the edge")
    check_drift(drift, top, "csa")
    return top


def polarity_of(values):
    polarity = need(values, "polarity")
    if polarity not in (-1.0, 1.0):
        raise MeasureError(f"values.txt: polarity = {polarity:g}, must be -1 or 1")
    return polarity


# ------------------------------------------------------------------------------
# Single pulse benches
# ------------------------------------------------------------------------------
def bench_pulse(folder, arguments):
    values = read_values(folder / "values.txt")
    cinj, t_edge, edge = (need(values, name) for name in ("cinj", "t_edge", "edge"))
    polarity = polarity_of(values)
    wave = read_wave(folder / "wave.txt", ["out", "csa", "sk2", "qa", "qb"])
    t = wave["time"]

    charge = abs(injected_charge(t, wave["qa"], wave["qb"], cinj, t_edge, edge))
    amplitude, t_peak, _ = shaped_pulse(t, wave["out"], t_edge, polarity, t[-1], "out")
    follower_in, _, _ = shaped_pulse(t, wave["sk2"], t_edge, polarity, t[-1], "sk2")
    rise = step_rise(t, wave["csa"], t_edge)

    return {
        "gain_mv_fc": amplitude * 1e3 / (charge * 1e15),
        "peaking_us": (t_peak - t_edge - edge / 2) * 1e6,
        "charge_fc": charge * 1e15,
        "electrons": charge / ELECTRON,
        "csa_rise_ns": rise * 1e9,
        "follower_gain": amplitude / follower_in,
    }


def bench_undershoot(folder, arguments):
    values = read_values(folder / "values.txt")
    cinj, t_edge, edge = (need(values, name) for name in ("cinj", "t_edge", "edge"))
    polarity = polarity_of(values)
    wave = read_wave(folder / "wave.txt", ["out", "qa", "qb"])
    t = wave["time"]

    charge = abs(injected_charge(t, wave["qa"], wave["qb"], cinj, t_edge, edge))
    stop = t_edge + UNDERSHOOT_SPAN
    require_span(t, t_edge, stop, "the undershoot")
    amplitude, t_peak, s = shaped_pulse(t, wave["out"], t_edge, polarity, stop, "out")
    peaking = t_peak - t_edge - edge / 2

    after_peak = s[(t >= t_peak) & (t <= stop)]
    tail = s[(t >= t_peak + 5 * peaking) & (t <= stop)]
    if tail.size == 0:
        raise MeasureError("out: no samples between 5 peaking times and 100 us after the edge")
    largest = tail[np.argmax(np.abs(tail))]

    return {
        "undershoot_pct": 100 * max(0.0, -float(np.min(after_peak))) / amplitude,
        "tail_pct": 100 * float(largest) / amplitude,
        "amplitude_mv": amplitude * 1e3,
        "charge_fc": charge * 1e15,
    }


def bench_crosstalk(folder, arguments):
    """Largest excursion of an idle pixel from its own baseline while a pixel
    on the same bias and filter takes a pulse, against that pulse."""
    values = read_values(folder / "values.txt")
    cinj, t_edge, edge = (need(values, name) for name in ("cinj", "t_edge", "edge"))
    polarity = polarity_of(values)
    wave = read_wave(folder / "wave.txt", ["hit", "idle", "qa", "qb"])
    t = wave["time"]

    charge = abs(injected_charge(t, wave["qa"], wave["qb"], cinj, t_edge, edge))
    amplitude, _, _ = shaped_pulse(t, wave["hit"], t_edge, polarity, t[-1], "hit")
    level, drift = baseline(t, wave["idle"], t_edge, "idle")
    check_drift(drift, amplitude, "idle")
    excursion = float(np.max(np.abs(wave["idle"][t > t_edge] - level)))
    return {
        "crosstalk_pct": 100 * excursion / amplitude,
        "crosstalk_e": excursion * charge / amplitude / ELECTRON,
        "idle_mv": excursion * 1e3,
        "gain_mv_fc": amplitude * 1e3 / (charge * 1e15),
    }


def bench_power(folder, arguments):
    """The power figure is the deck's own; the post only refuses a run whose
    operating point fell back to a transient, as every post does."""
    if not (folder / "run.log").is_file():
        raise MeasureError("run.log: missing")
    return {}


def bench_core_step(folder, arguments):
    """CSA output step over the injected charge, for the core alone."""
    values = read_values(folder / "values.txt")
    cinj, t_edge, edge = (need(values, name) for name in ("cinj", "t_edge", "edge"))
    wave = read_wave(folder / "wave.txt", ["csa", "qa", "qb"])
    t = wave["time"]

    charge = abs(injected_charge(t, wave["qa"], wave["qb"], cinj, t_edge, edge))
    step = step_height(t, wave["csa"], t_edge)
    return {
        "csa_step_mv_fc": step * 1e3 / (charge * 1e15),
        "csa_step_mv": step * 1e3,
        "charge_fc": charge * 1e15,
    }


# ------------------------------------------------------------------------------
# Event trains
# ------------------------------------------------------------------------------
def event_train(folder):
    """Charge (C, positive), amplitude (V) and peaking time of every event."""
    values = read_values(folder / "values.txt")
    cinj, edge, count = (need(values, name) for name in ("cinj", "edge", "n"))
    polarity = polarity_of(values)
    if count != int(count) or count < 1:
        raise MeasureError(f"values.txt: n = {count:g} is not a count of events")
    edges = [need(values, f"t_edge_{i}") for i in range(1, int(count) + 1)]
    wave = read_wave(folder / "wave.txt", ["out", "qa", "qb"])
    t = wave["time"]

    charges, amplitudes, peakings = [], [], []
    for i, t_edge in enumerate(edges, 1):
        require_span(t, t_edge, t_edge + EVENT_SPAN, f"event {i}")
        charges.append(abs(injected_charge(t, wave["qa"], wave["qb"], cinj, t_edge, edge)))
        amplitude, t_peak, _ = shaped_pulse(
            t, wave["out"], t_edge, polarity, t_edge + EVENT_SPAN, f"out, event {i}")
        amplitudes.append(amplitude)
        peakings.append(t_peak - t_edge - edge / 2)
    return np.array(charges), np.array(amplitudes), np.array(peakings), values


def bench_linearity(folder, arguments):
    charges, amplitudes, _, _ = event_train(folder)
    if charges.size < 2:
        raise MeasureError("linearity needs at least two events")
    slope = float(np.sum(charges * amplitudes) / np.sum(charges * charges))
    deviations = 100 * (amplitudes - slope * charges) / (slope * FULL_SCALE)

    figures = {
        "inl_pct": float(np.max(np.abs(deviations))),
        "gain_mv_fc": slope * 1e3 / 1e15,
    }
    for i, deviation in enumerate(deviations, 1):
        figures[f"dev_{i}_pct"] = float(deviation)
    return figures


def bench_channel(folder, arguments):
    charges, amplitudes, peakings, values = event_train(folder)
    reference = need(values, "ref")
    if reference != int(reference) or not 1 <= reference <= charges.size:
        raise MeasureError(f"values.txt: ref = {reference:g} names no event")
    slope = amplitudes[int(reference) - 1] / charges[int(reference) - 1]
    errors = 100 * (amplitudes - slope * charges) / (slope * FULL_SCALE)

    good = (np.abs(errors) <= 2.0) & (peakings >= 1.5e-6) & (peakings <= 2.5e-6)
    figures = {"events_ok": float(np.count_nonzero(good))}
    for i, (error, peaking) in enumerate(zip(errors, peakings), 1):
        figures[f"err_{i}_pct"] = float(error)
        figures[f"peaking_{i}_us"] = float(peaking * 1e6)
    return figures


# ------------------------------------------------------------------------------
# Stability (Tian's method)
# ------------------------------------------------------------------------------
# Loop gain by M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for
# small-signal stability", IEEE Circuits and Devices Magazine, 2001.
#
# The deck breaks each loop with a probe. Vprobe is a 0 V source from node x,
# which the driving stage's output reaches, to node y, which carries the signal
# on around the loop. Iprobe injects from ground into x. Two ac runs follow.
#
#   run   Vprobe acmag   Iprobe acmag   vector kept
#   1     1              0              vx = v(x)
#   2     0              1              ip = i(vprobe), x to y through the source
#
# Both complex vectors go into loop_<name>.txt in the run folder by wrdata after
# set wr_singlescale and set wr_vecnames. ngspice 45 then writes the header
# "frequency vx vx ip ip" and rows of frequency, re(vx), im(vx), re(ip), im(ip).
#
# Run 1 gives Tv = -v(x)/v(y) and run 2 gives Ti = i(x)/i(y), the currents that
# enter the circuit at x and y. Middlebrook's combination of the two,
# T = (Tv Ti - 1)/(Tv + Ti + 2), then reduces to
#   T = (vx - ip) / (1 - vx + ip).
# A probe turned round gives |T| near 0.5 at low frequency, so it fails the
# start-above-one check instead of passing with a wrong margin.
#
#   Vprobe x y dc 0 ac 1
#   Iprobe 0 x dc 0 ac 0
#   .control
#   ac dec 50 1 10g
#   set run1 = $curplot
#   alter @vprobe[acmag] = 0
#   alter @iprobe[acmag] = 1
#   ac dec 50 1 10g
#   let vx = {$run1}.v(x)
#   let ip = i(vprobe)
#   set wr_singlescale
#   set wr_vecnames
#   wrdata loop_csa.txt vx ip
#   .endc
def read_sweep(path, signals):
    """Frequency and each named complex vector of an ac wrdata file, whose
    header repeats each name over its real and imaginary columns."""
    names, data = read_table(path, "frequency")
    vectors = {}
    for name in signals:
        columns = [i for i, column in enumerate(names) if column == name]
        if len(columns) != 2 or columns[1] != columns[0] + 1:
            raise MeasureError(f"{path}: {name} must be one complex vector (two columns)")
        vectors[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency must rise and stay positive")
    return frequency, vectors


def read_loop(path):
    """Frequency and the complex loop gain T from one probe file."""
    frequency, vectors = read_sweep(path, ("vx", "ip"))
    loop_gain = (vectors["vx"] - vectors["ip"]) / (1 - vectors["vx"] + vectors["ip"])
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError(f"{path}: loop gain is not finite")
    return frequency, loop_gain


# Largest phase step between two sweep points that unwrapping can follow
# without guessing which way the phase went.
PHASE_STEP_DEG = 90


def phase_margin(frequency, loop_gain, what="loop"):
    """180 degrees plus the unwrapped phase of T where |T| falls through 1, the
    worst over every such crossover. By Nyquist's criterion a loop whose phase
    passes -180 degrees (mod 360) while |T| is above 1 encircles -1, so it is
    refused as unstable, or at best conditionally stable, whatever the phase
    at the crossover."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != loop_gain.shape:
        raise MeasureError(f"{what}: needs a frequency and a loop gain of equal length, at least two points")
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise MeasureError(f"{what}: |T| = {magnitude[0]:.4g} at {frequency[0]:.4g} Hz, already below 1")
    # A negative-feedback loop starts between 0 and -180 degrees (one pole
    # below the sweep puts it near -90), so a start above 0 is a loop of the
    # wrong sign or a reversed probe.
    if phase[0] > 0:
        raise MeasureError(f"{what}: T starts at {phase[0]:.4g} deg, above 0, so the loop has the wrong sign "
                           f"or the probe is reversed")
    if magnitude[-1] >= 1:
        raise MeasureError(f"{what}: |T| never falls through 1 for good up to {frequency[-1]:.4g} Hz")

    above = magnitude >= 1
    last = np.flatnonzero(above)[-1] + 1
    steps = np.abs(np.diff(phase[:last + 1]))
    if np.any(steps > PHASE_STEP_DEG):
        k = int(np.argmax(steps))
        raise MeasureError(f"{what}: the phase moves {steps[k]:.4g} deg between {frequency[k]:.4g} and "
                           f"{frequency[k + 1]:.4g} Hz, too coarse a sweep to unwrap")

    # Each stretch with |T| above 1 runs to where |T| falls through 1, with the
    # phase there interpolated on log |T|.
    margins = []
    for k in range(last):
        if not above[k]:
            continue
        if above[k + 1]:
            ends = phase[k], phase[k + 1]
        else:
            level = np.log10(magnitude[k:k + 2])
            crossing = phase[k] + level[0] / (level[0] - level[1]) * (phase[k + 1] - phase[k])
            ends = phase[k], crossing
            margins.append(180 + crossing)
        turns = [math.floor((end + 180) / 360) for end in ends]
        if turns[0] != 0 or turns[1] != 0:
            bad = ends[1] if turns[1] != 0 else ends[0]
            raise MeasureError(f"{what}: the phase reaches {bad:.4g} deg near {frequency[k]:.4g} Hz while |T| is "
                               f"above 1, so the loop is unstable or only conditionally stable")
    worst = float(max(margins))
    if worst > 180:
        raise MeasureError(f"{what}: T crosses unity at {worst - 180:.4g} deg, above 0, so the loop has the wrong sign")
    return float(min(margins))


def bench_stability(folder, arguments):
    loops = list(dict.fromkeys(arguments))
    if not loops:
        raise MeasureError("stability needs loop names, e.g. 'stability csa pzc sk1 sk2'")
    figures = {}
    for name in loops:
        if not PLAIN_NAME.match(name):
            raise MeasureError(f"loop name {name!r} is not a plain name")
        frequency, loop_gain = read_loop(folder / f"loop_{name}.txt")
        figures[f"{name}_pm_deg"] = phase_margin(frequency, loop_gain, name)
    if "sk1_pm_deg" in figures and "sk2_pm_deg" in figures:
        figures["sk_pm_deg"] = min(figures["sk1_pm_deg"], figures["sk2_pm_deg"])
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def bench_noise(folder, arguments):
    """ENC: the .noise output over the gain of a transient in the same deck,
    with each device group's share from the deck's noise summary."""
    values = read_values(folder / "values.txt")
    cinj, t_edge, edge, onoise = (need(values, name) for name in ("cinj", "t_edge", "edge", "onoise_total"))
    polarity = polarity_of(values)
    if onoise <= 0:
        raise MeasureError(f"values.txt: onoise_total = {onoise:g} is not a noise")
    wave = read_wave(folder / "wave.txt", ["out", "qa", "qb"])
    t = wave["time"]

    charge = abs(injected_charge(t, wave["qa"], wave["qb"], cinj, t_edge, edge))
    amplitude, _, _ = shaped_pulse(t, wave["out"], t_edge, polarity, t[-1], "out")
    volts_per_electron = amplitude / (charge / ELECTRON)
    figures = {
        "enc_e": onoise / volts_per_electron,
        "gain_mv_fc": amplitude * 1e3 / (charge * 1e15),
    }
    summary_total, devices = read_noise_summary(folder / "noise_parts.txt")
    if abs(summary_total / onoise - 1) > 1e-3:
        raise MeasureError(f"noise_parts.txt: onoise_total {summary_total:g} differs from values.txt {onoise:g}")
    drawn = None
    if any(EXTRACTED_DEVICE.search(device) for device in devices):
        drawn = drawn_core_groups(core_netlist(folder))
    for group, volts in noise_shares(devices, summary_total, drawn).items():
        figures[f"share_{group}_e"] = volts / volts_per_electron
    return figures


# ------------------------------------------------------------------------------
# Noise shares
# ------------------------------------------------------------------------------
# ngspice's noise2 plot holds onoise_total_<device> and one onoise_total_<device>_<source>
# per noise source. With OSDI devices the per-device line does not hold that
# device's total, so only the per-source lines are summed. A source name may
# hold spaces ("body thermal noise") and may repeat (PSP's two flicker sources).
NOISE_LINE = re.compile(r"^onoise_total(?:_(?P<name>.+?))?\s*=\s*(?P<value>\S+)\s*$")
NOISE_GROUPS = [
    ("pair", re.compile(r"\.xcore\.xcsa\.xm[12]\.")),
    ("reset_detector", re.compile(r"\.xcore\.x(fb|miso)\.|^nleak$")),
    ("csa_other", re.compile(r"\.xcore\.xcsa\.|\.xfilt\.")),
    ("pole_zero", re.compile(r"\.xcore\.x(net|amp)\.|\.x(rzl|czl|rbl|cbl)\.")),
    ("shaper_buffer", re.compile(r"\.x(sk1|sk2|shp|buf)\.")),
    ("bias", re.compile(r"\.xbias\.")),
    # bench sources, and the 1e15 ohm ties that the extraction puts on floating nets
    ("other", re.compile(r"\.xcinj\.|^r\.xcref\.|^(rinj|rcref|rtp[01])$|\.xcore\.rfloat\d+$")),
]
SHARE_TOLERANCE = 0.05
EXTRACTED_DEVICE = re.compile(r"\.xcore\.(x\d+)\.(n(sg13_hv_[np]mos|r1)|r1)$")
CSA_FOLDS = {"xcsa_f1", "xcsa_f2"}
POLE_ZERO_NETS = {"vg", "pzfb", "pz"}


def read_noise_summary(path):
    """onoise_total and the mean-square output noise of each device (V^2)."""
    total, lines = None, []
    for number, line in enumerate(_lines(path), 1):
        match = NOISE_LINE.match(line.strip())
        if not match:
            if line.lstrip().startswith("onoise_total"):
                raise MeasureError(f"{path}: line {number} does not parse: {line.strip()!r}")
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise MeasureError(f"{path}: line {number}: {match['value']!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}: line {number}: {value!r} is not a noise voltage")
        if match["name"] is None:
            total = value
        else:
            lines.append((match["name"], value))
    if total is None or total <= 0:
        raise MeasureError(f"{path}: no onoise_total")

    # A name is a device when another name extends it by "_" and more; a
    # source belongs to the longest device name that it extends so.
    names = {name for name, _ in lines}
    device_names = {prefix for name in names for prefix in _underscore_prefixes(name) if prefix in names}
    if not device_names:
        raise MeasureError(f"{path}: no per-device noise lines")
    devices = {}
    for name, value in lines:
        if name in device_names:
            continue
        owners = [prefix for prefix in _underscore_prefixes(name) if prefix in device_names]
        if not owners:
            raise MeasureError(f"{path}: noise source {name!r} belongs to no device")
        owner = max(owners, key=len)
        devices[owner] = devices.get(owner, 0.0) + value * value
    return total, devices


def _underscore_prefixes(name):
    """Every part of name that stops just before one of its underscores."""
    return [name[:index] for index, letter in enumerate(name) if letter == "_" and index > 0]


def core_netlist(folder):
    """The extracted core that the run simulated: the run's own copy, two levels
    above its folder, else the build's."""
    for path in (folder.parent.parent.parent / "netlists" / "core.spice", Path("build/extracted/core.spice")):
        if path.is_file():
            return path
    raise MeasureError("noise summary: devices of an extracted core, but no extracted core netlist")


def drawn_core_groups(path):
    """Group and model of each device of the extracted core, told by its nets,
    because extraction renumbers the devices."""
    groups = {}
    for line in _lines(path):
        words = line.split()
        if not re.match(r"^X\d+$", words[0]):
            continue
        model = next((word for word in words[1:] if word in ("sg13_hv_pmos", "sg13_hv_nmos", "rppd", "cap_cmim")), None)
        if model is None:
            raise MeasureError(f"{path}: device {words[0]} is of no known model: {line.strip()!r}")
        nets = words[1:words.index(model)]
        if model.startswith("sg13_hv") and len(nets) != 4:
            raise MeasureError(f"{path}: MOS {words[0]} has {len(nets)} terminals")
        if model.startswith("sg13_hv") and nets[1] in ("in", "vref") and CSA_FOLDS & {nets[0], nets[2]}:
            group = "pair"
        elif model.startswith("sg13_hv") and nets[1] == "vgf" and "in" in (nets[0], nets[2]):
            group = "reset_detector"
        elif model == "rppd" or POLE_ZERO_NETS & set(nets) or any(net.startswith(("xamp_", "xnet_")) for net in nets):
            group = "pole_zero"
        else:
            group = "csa_other"
        groups[words[0].lower()] = (group, model)
    if not groups:
        raise MeasureError(f"{path}: no devices")
    return groups


def extracted_group(device, drawn):
    match = EXTRACTED_DEVICE.search(device)
    if not match or drawn is None:
        return None
    if match[1] not in drawn:
        raise MeasureError(f"noise summary: {device!r} is not in the extracted core")
    group, model = drawn[match[1]]
    kind = {"sg13_hv_pmos": "nsg13_hv_pmos", "sg13_hv_nmos": "nsg13_hv_nmos", "rppd": "nr1", "cap_cmim": "r1"}[model]
    if match[2] != kind:
        raise MeasureError(f"noise summary: {device!r} is a {model} in the extracted core")
    return group


def noise_shares(devices, total, drawn=None):
    """rms output noise of each device group (V), in NOISE_GROUPS order. Every
    device must fall in a group, and the groups must add up to the total.
    Devices of an extracted core are grouped by drawn_core_groups."""
    squares = {group: 0.0 for group, _ in NOISE_GROUPS}
    for device, square in devices.items():
        group = extracted_group(device, drawn) or next(
            (group for group, pattern in NOISE_GROUPS if pattern.search(device)), None)
        if group is None:
            raise MeasureError(f"noise summary: device {device!r} is in no group")
        squares[group] += square
    rss = math.sqrt(sum(squares.values()))
    if abs(rss / total - 1) > SHARE_TOLERANCE:
        raise MeasureError(f"noise summary: the groups add up to {rss:.4g} V, the total is {total:.4g} V")
    return {group: math.sqrt(square) for group, square in squares.items()}


def check_operating_point(folder):
    """ngspice falls back to a transient when its operating point fails, and
    the transient's end is then taken as the operating point without a word
    in the figures. A run whose log shows that fallback is refused."""
    log = folder / "run.log"
    if log.is_file() and "Transient op started" in log.read_text(errors="replace"):
        raise MeasureError("run.log: the operating point failed and fell back to a transient")


MODE_CODES = {"00": "2us", "01": "1us", "10": "6us", "11": "5us"}


def bench_modes(folder, arguments):
    """Peaking time and gain of each peaking-time code at 20000 e-, and the gain
    of a full-scale pulse in the 1 us code against that of 20000 e-, both at 1 nA."""
    values = read_values(folder / "values.txt")
    cinj, t_edge, edge = (need(values, name) for name in ("cinj", "t_edge", "edge"))
    polarity = polarity_of(values)
    figures = {}
    for code, label in [*MODE_CODES.items(), ("01n", "1us_1na"), ("01fs", "1us_fullscale")]:
        wave = read_wave(folder / f"wave_{code}.txt", ["out", "qa", "qb"])
        t = wave["time"]
        charge = abs(injected_charge(t, wave["qa"], wave["qb"], cinj, t_edge, edge))
        amplitude, t_peak, _ = shaped_pulse(t, wave["out"], t_edge, polarity, t[-1], f"code {code}")
        figures[f"peaking_{label}_us"] = (t_peak - t_edge - edge / 2) * 1e6
        figures[f"gain_{label}_mv_fc"] = amplitude * 1e3 / (charge * 1e15)
    figures["fullscale_1us_error_pct"] = 100 * (figures["gain_1us_fullscale_mv_fc"] / figures["gain_1us_1na_mv_fc"] - 1)
    return figures


BENCHES = {
    "core_step": bench_core_step,
    "crosstalk": bench_crosstalk,
    "power": bench_power,
    "modes": bench_modes,
    "noise": bench_noise,
    "pulse": bench_pulse,
    "undershoot": bench_undershoot,
    "linearity": bench_linearity,
    "channel": bench_channel,
    "stability": bench_stability,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m telcharge.measure {{{','.join(BENCHES)}}} [loop ...]", file=sys.stderr)
        return 2
    bench, arguments = argv[0], argv[1:]
    if arguments and bench != "stability":
        print(f"measure {bench}: takes no arguments", file=sys.stderr)
        return 2
    return report("measure", bench, lambda folder: BENCHES[bench](folder, arguments))


def report(tool, bench, measure):
    """Run one bench's measurement in $SIGNOFF_DIR and print its figures, or
    say why not and return 1."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{tool} {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        check_operating_point(Path(folder))
        figures = measure(Path(folder))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"{tool} {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def command_line(tool, benches, argv=None):
    """python3 -m telcharge.TOOL [BENCH]: the bench's figures from $SIGNOFF_DIR.
    A tool with one bench takes no name."""
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(benches) == 1 and not argv:
        argv = list(benches)
    if len(argv) != 1 or argv[0] not in benches:
        names = "" if len(benches) == 1 else f" {{{','.join(benches)}}}"
        print(f"usage: python3 -m telcharge.{tool}{names}", file=sys.stderr)
        return 2
    return report(tool, argv[0], benches[argv[0]])


if __name__ == "__main__":
    sys.exit(main())
