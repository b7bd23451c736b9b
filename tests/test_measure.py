# ------------------------------------------------------------------------------
# test_measure.py : synthetic-waveform tests for telcharge.measure
# ------------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from telcharge import measure  # noqa: E402
from tests.waves import crrc4, post_runner, write_values, write_wave  # noqa: E402

E = 1.602176634e-19
FULL_SCALE = 40000 * E
CINJ = 10e-15
EDGE = 20e-9
GAIN = 100.0                       # mV/fC
SLOPE = GAIN * 1e-3 / 1e-15        # V/C


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------
def time_grid(stop, step=10e-9, seed=1, corners=(), edge=EDGE):
    """Jittered steps with the source corners as breakpoints, as ngspice writes them."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    breakpoints = np.array([time for corner in corners for time in (corner, corner + edge)])
    if breakpoints.size:
        t = t[np.min(np.abs(t[:, None] - breakpoints), axis=1) > 1e-9]
    return np.sort(np.concatenate((t, breakpoints, [stop])))


def bump(t, centre, width):
    return np.exp(-0.5 * ((t - centre) / width) ** 2)


def injection(t, edges, electrons, edge=EDGE, qb_step=3e-3):
    """qa steps down and qb up, so a charge read from qa alone is off by qb_step."""
    qa = np.full_like(t, 1.0)
    qb = np.full_like(t, 1.5)
    for t_edge, count in zip(edges, electrons):
        ramp = np.clip((t - t_edge) / edge, 0, 1)
        qa -= (count * E / CINJ - qb_step) * ramp
        qb += qb_step * ramp
    return qa, qb


def write_pulse(folder, electrons=20000, tau=0.5e-6, t_edge=10e-6, stop=40e-6, extra=None, drift=0.0,
                edge=EDGE):
    t = time_grid(stop, corners=[t_edge], edge=edge)
    qa, qb = injection(t, [t_edge], [electrons], edge)
    amplitude = SLOPE * electrons * E
    s = amplitude * crrc4(t, t_edge + edge / 2, tau)
    if extra is not None:
        s = s + amplitude * extra(t - t_edge)
    write_wave(folder, t, {
        "out": 1.2 - s + drift * t,
        "csa": 0.8 + 0.05 * np.clip((t - t_edge) / 200e-9, 0, 1),
        "sk2": 1.4 - s / 0.95,
        "qa": qa,
        "qb": qb,
    })
    write_values(folder, cinj=CINJ, t_edge=t_edge, edge=edge, polarity=-1)
    return amplitude


def write_train(folder, electrons, offsets=None, taus=None, ref=None):
    """Events 30 us apart. Offsets move amplitudes by a fraction of full scale."""
    count = len(electrons)
    offsets = offsets or [0.0] * count
    taus = taus or [0.5e-6] * count
    edges = [10e-6 + 30e-6 * i for i in range(count)]
    t = time_grid(edges[-1] + 15e-6, corners=edges)
    qa, qb = injection(t, edges, electrons)
    out = np.full_like(t, 1.2)
    for t_edge, number, offset, tau in zip(edges, electrons, offsets, taus):
        amplitude = SLOPE * (number * E + offset * FULL_SCALE)
        out -= amplitude * crrc4(t, t_edge + EDGE / 2, tau)
    write_wave(folder, t, {"out": out, "qa": qa, "qb": qb})
    values = dict(cinj=CINJ, edge=EDGE, polarity=-1, n=count)
    values.update({f"t_edge_{i}": edge for i, edge in enumerate(edges, 1)})
    if ref is not None:
        values["ref"] = ref
    write_values(folder, **values)


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    return post_runner(measure.main, tmp_path, monkeypatch, capsys)


# ------------------------------------------------------------------------------
# Pulse
# ------------------------------------------------------------------------------
def test_pulse_figures(tmp_path, run):
    write_pulse(tmp_path)
    code, figures, err = run("pulse")
    assert code == 0, err
    assert figures["gain_mv_fc"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["peaking_us"] == pytest.approx(2.0, rel=0.01)
    assert figures["charge_fc"] == pytest.approx(20000 * E * 1e15, rel=1e-3)
    assert figures["electrons"] == pytest.approx(20000, rel=1e-3)
    assert figures["csa_rise_ns"] == pytest.approx(160, rel=0.01)
    assert figures["follower_gain"] == pytest.approx(0.95, rel=1e-3)


def test_noise_enc(tmp_path, run):
    write_pulse(tmp_path)
    volts_per_electron = SLOPE * E
    total = 120 * volts_per_electron
    with open(tmp_path / "values.txt", "a") as values:
        values.write(f"onoise_total = {total:.6e}\n")
    pair, detector = 0.8 * total, 0.6 * total
    (tmp_path / "noise_parts.txt").write_text(summary_lines(total, {PAIR: [("idid", pair)], "nleak": [("shot", detector)]}))
    code, figures, err = run("noise")
    assert code == 0, err
    assert figures["enc_e"] == pytest.approx(120, rel=1e-3)
    assert figures["gain_mv_fc"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["share_pair_e"] == pytest.approx(96, rel=1e-3)
    assert figures["share_reset_detector_e"] == pytest.approx(72, rel=1e-3)
    assert figures["share_bias_e"] == 0


def test_noise_enc_other_gain(tmp_path, run):
    write_pulse(tmp_path, electrons=40000)
    total = 60 * SLOPE * E
    with open(tmp_path / "values.txt", "a") as values:
        values.write(f"onoise_total = {total:.6e}\n")
    (tmp_path / "noise_parts.txt").write_text(summary_lines(total, {PAIR: [("idid", total)]}))
    code, figures, err = run("noise")
    assert code == 0, err
    assert figures["enc_e"] == pytest.approx(60, rel=1e-3)
    assert figures["share_pair_e"] == pytest.approx(60, rel=1e-3)


def test_noise_summary_of_another_run_fails(tmp_path, run):
    write_pulse(tmp_path)
    total = 60 * SLOPE * E
    with open(tmp_path / "values.txt", "a") as values:
        values.write(f"onoise_total = {total:.6e}\n")
    (tmp_path / "noise_parts.txt").write_text(summary_lines(2 * total, {PAIR: [("idid", 2 * total)]}))
    code, figures, err = run("noise")
    assert code == 1 and not figures
    assert "differs" in err


def test_noise_without_onoise_fails(tmp_path, run):
    write_pulse(tmp_path)
    code, figures, err = run("noise")
    assert code == 1 and not figures
    assert "onoise_total" in err


def test_noise_negative_onoise_fails(tmp_path, run):
    write_pulse(tmp_path)
    with open(tmp_path / "values.txt", "a") as values:
        values.write("onoise_total = -1e-3\n")
    code, figures, err = run("noise")
    assert code == 1 and not figures


# ------------------------------------------------------------------------------
# Noise shares
# ------------------------------------------------------------------------------
PAIR = "n.xchan.xloops.xcore.xcsa.xm1.nsg13_hv_pmos"
SINK = "n.xchan.xloops.xcore.xcsa.xmn1.nsg13_hv_pmos"
SHAPER = "n.xchan.xloops.xsk1.xnet.xr1a.nr1"


def summary_lines(total, sources):
    """ngspice's noise2 lines: a bogus per-device line, then each source."""
    lines = ["inoise_total = 1.0e+01", f"onoise_total = {total:.10e}"]
    for device, parts in sources.items():
        lines.append(f"onoise_total_{device} = 9.9e+00")
        lines += [f"onoise_total_{device}_{source} = {value:.10e}" for source, value in parts]
    return "\n".join(lines) + "\n"


def known_summary():
    sources = {
        PAIR: [("idid", 3e-4), ("flicker", 0.0), ("flicker", 4e-4)],
        SINK: [("idid", 1e-4)],
        SHAPER: [("body thermal noise", 2e-4), ("end 1 resistance thermal noise", 0.0)],
        "nleak": [("shot", 1.2e-4)],
    }
    total = math.sqrt(3e-4**2 + 4e-4**2 + 1e-4**2 + 2e-4**2 + 1.2e-4**2)
    return total, sources


def test_noise_summary_known_answer(tmp_path):
    total, sources = known_summary()
    (tmp_path / "parts.txt").write_text(summary_lines(total, sources))
    read_total, devices = measure.read_noise_summary(tmp_path / "parts.txt")
    assert read_total == pytest.approx(total)
    assert devices[PAIR] == pytest.approx(3e-4**2 + 4e-4**2)
    assert devices[SHAPER] == pytest.approx(2e-4**2)
    shares = measure.noise_shares(devices, total)
    assert shares["pair"] == pytest.approx(5e-4)
    assert shares["csa_other"] == pytest.approx(1e-4)
    assert shares["shaper_buffer"] == pytest.approx(2e-4)
    assert shares["reset_detector"] == pytest.approx(1.2e-4)
    assert shares["bias"] == 0.0


def test_noise_summary_recorded_run():
    """A tt run's summary: the groups add up to the total within 5%, and the
    pair's share is what that run printed."""
    path = ROOT / "tests" / "cases" / "noise_summary_tt.txt"
    printed = {}
    for line in path.read_text().splitlines():
        if line.startswith("* ") and " = " in line:
            name, _, value = line[2:].partition(" = ")
            printed[name] = float(value)
    total, devices = measure.read_noise_summary(path)
    shares = measure.noise_shares(devices, total)
    rss = math.sqrt(sum(value**2 for value in shares.values()))
    assert rss == pytest.approx(total, rel=0.05)
    volts_per_electron = total / printed["enc_e"]
    for group in ("pair", "reset_detector", "csa_other", "pole_zero", "shaper_buffer", "bias"):
        assert shares[group] / volts_per_electron == pytest.approx(printed[f"share_{group}_e"], rel=0.02)
    assert shares["pair"] > shares["csa_other"] > shares["reset_detector"] > shares["bias"]


def test_noise_summary_missing_source_fails(tmp_path):
    total, sources = known_summary()
    del sources[PAIR]
    (tmp_path / "parts.txt").write_text(summary_lines(total, sources))
    _, devices = measure.read_noise_summary(tmp_path / "parts.txt")
    with pytest.raises(measure.MeasureError, match="add up"):
        measure.noise_shares(devices, total)


def test_noise_summary_local_reference_filter_is_pole_zero(tmp_path):
    total, sources = known_summary()
    filter_parts = {"n.xchan.xloops.xpix.xrzl.nr1": 3e-5, "r.xchan.xloops.xpix.xczl.r1": 1e-5}
    for device, value in filter_parts.items():
        sources[device] = [("body thermal noise", value)]
    total = math.sqrt(total**2 + 3e-5**2 + 1e-5**2)
    (tmp_path / "parts.txt").write_text(summary_lines(total, sources))
    _, devices = measure.read_noise_summary(tmp_path / "parts.txt")
    shares = measure.noise_shares(devices, total)
    assert shares["pole_zero"] == pytest.approx(math.sqrt(3e-5**2 + 1e-5**2))
    assert shares["shaper_buffer"] == pytest.approx(2e-4)


def test_noise_summary_local_vbp_filter_is_pole_zero(tmp_path):
    total, sources = known_summary()
    filter_parts = {"n.xchan.xloops.xpix.xrbl.nr1": 4e-5, "r.xchan.xloops.xpix.xcbl.r1": 2e-5}
    for device, value in filter_parts.items():
        sources[device] = [("body thermal noise", value)]
    total = math.sqrt(total**2 + 4e-5**2 + 2e-5**2)
    (tmp_path / "parts.txt").write_text(summary_lines(total, sources))
    _, devices = measure.read_noise_summary(tmp_path / "parts.txt")
    shares = measure.noise_shares(devices, total)
    assert shares["pole_zero"] == pytest.approx(math.sqrt(4e-5**2 + 2e-5**2))


def test_noise_summary_unknown_device_fails(tmp_path):
    total, sources = known_summary()
    sources["n.xchan.xloops.xstray.xm9.nsg13_hv_nmos"] = [("idid", 1e-9)]
    (tmp_path / "parts.txt").write_text(summary_lines(total, sources))
    _, devices = measure.read_noise_summary(tmp_path / "parts.txt")
    with pytest.raises(measure.MeasureError, match="no group"):
        measure.noise_shares(devices, total)


DRAWN_CORE = """* core, extracted by Magic
.subckt core in csa csafb pz pzfb vref vgf vbp vcp vcn vbpf vcnf vsnf vdd vss
X0 vg vgf csa csa sg13_hv_pmos w=2u l=10u
X1 xcsa_f1 in xcsa_tail xcsa_tail sg13_hv_pmos w=20u l=0.5u
X2 xcsa_f2 vref xcsa_tail xcsa_tail sg13_hv_pmos w=20u l=0.5u
X3 in vgf csafb csafb sg13_hv_pmos w=2u l=10u
X4 xcsa_f1 vsnf vss vss sg13_hv_nmos w=4u l=12u
X5 net_1 net_2 vss rppd l=95.75u w=0.5u b=0
X6 xamp_x vref xamp_tail xamp_tail sg13_hv_pmos w=10u l=1u
X7 csa vg cap_cmim l=5.7u w=5.7u
.ends
"""


def drawn_summary(tmp_path, extra=None):
    (tmp_path / "core.spice").write_text(DRAWN_CORE)
    sources = {
        "n.xchan.xloops.xcore.x1.nsg13_hv_pmos": [("idid", 4e-4)],
        "n.xchan.xloops.xcore.x2.nsg13_hv_pmos": [("idid", 3e-4)],
        "n.xchan.xloops.xcore.x3.nsg13_hv_pmos": [("idid", 1e-4)],
        "n.xchan.xloops.xcore.x0.nsg13_hv_pmos": [("idid", 2e-5)],
        "n.xchan.xloops.xcore.x5.nr1": [("body thermal noise", 2e-5)],
        "n.xchan.xloops.xcore.x6.nsg13_hv_pmos": [("idid", 2e-5)],
        "n.xchan.xloops.xcore.x4.nsg13_hv_nmos": [("idid", 2e-4)],
    }
    sources.update(extra or {})
    total = math.sqrt(sum(value**2 for parts in sources.values() for _, value in parts))
    (tmp_path / "parts.txt").write_text(summary_lines(total, sources))
    return total


def test_noise_summary_drawn_core_known_answer(tmp_path):
    total = drawn_summary(tmp_path)
    drawn = measure.drawn_core_groups(tmp_path / "core.spice")
    _, devices = measure.read_noise_summary(tmp_path / "parts.txt")
    shares = measure.noise_shares(devices, total, drawn)
    assert shares["pair"] == pytest.approx(5e-4)
    assert shares["reset_detector"] == pytest.approx(1e-4)
    assert shares["csa_other"] == pytest.approx(2e-4)
    assert shares["pole_zero"] == pytest.approx(math.sqrt(3) * 2e-5)


@pytest.mark.parametrize("device, model, message", [
    ("x99", "nsg13_hv_pmos", "not in the extracted core"),
    ("x7", "nsg13_hv_nmos", "cap_cmim"),
])
def test_noise_summary_drawn_core_bad_device_fails(tmp_path, device, model, message):
    total = drawn_summary(tmp_path, {f"n.xchan.xloops.xcore.{device}.{model}": [("idid", 1e-9)]})
    drawn = measure.drawn_core_groups(tmp_path / "core.spice")
    _, devices = measure.read_noise_summary(tmp_path / "parts.txt")
    with pytest.raises(measure.MeasureError, match=message):
        measure.noise_shares(devices, total, drawn)


def test_drawn_core_garbled_netlist_fails(tmp_path):
    (tmp_path / "core.spice").write_text(DRAWN_CORE.replace("X4 xcsa_f1 vsnf vss vss sg13_hv_nmos", "X4 xcsa_f1 vsnf vss sg13_hv_nmos"))
    with pytest.raises(measure.MeasureError, match="terminals"):
        measure.drawn_core_groups(tmp_path / "core.spice")
    (tmp_path / "core.spice").write_text(DRAWN_CORE.replace("sg13_hv_nmos w=4u", "mystery w=4u"))
    with pytest.raises(measure.MeasureError, match="no known model"):
        measure.drawn_core_groups(tmp_path / "core.spice")


@pytest.mark.parametrize("damage", ["garbled", "no_total", "negative", "missing"])
def test_noise_summary_bad_input_fails(tmp_path, damage):
    total, sources = known_summary()
    text = summary_lines(total, sources)
    if damage == "garbled":
        text = text.replace(f"{PAIR}_idid = 3.0000000000e-04", f"{PAIR}_idid = 3.0e-0x4")
    elif damage == "no_total":
        text = text.replace(f"onoise_total = {total:.10e}\n", "")
    elif damage == "negative":
        text = text.replace("= 1.2000000000e-04", "= -1.2000000000e-04")
    if damage != "missing":
        (tmp_path / "parts.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_noise_summary(tmp_path / "parts.txt")


def write_modes(folder, peaking, gains, electrons):
    """One wave file per code, each a CR-RC^4 pulse with the given peaking time and gain."""
    t_edge = 10e-6
    t = time_grid(40e-6, corners=[t_edge])
    for code in ("00", "01", "10", "11", "01n", "01fs"):
        qa, qb = injection(t, [t_edge], [electrons[code]])
        amplitude = gains[code] * 1e-3 / 1e-15 * electrons[code] * E
        s = amplitude * crrc4(t, t_edge + EDGE / 2, peaking[code] / 4)
        write_wave_named(folder, f"wave_{code}.txt", t, {"out": 1.2 - s, "qa": qa, "qb": qb})
    write_values(folder, cinj=CINJ, t_edge=t_edge, edge=EDGE, polarity=-1)


def write_wave_named(folder, name, t, signals):
    write_wave(folder, t, signals)
    (folder / "wave.txt").rename(folder / name)


MODES_PEAKING = {"00": 2.0e-6, "01": 1.0e-6, "10": 6.0e-6, "11": 5.0e-6, "01n": 1.05e-6, "01fs": 1.1e-6}
MODES_GAIN = {"00": 100.0, "01": 130.0, "10": 45.0, "11": 50.0, "01n": 110.0, "01fs": 121.0}
MODES_CHARGE = {"00": 20000, "01": 20000, "10": 20000, "11": 20000, "01n": 20000, "01fs": 40000}


def test_modes_figures(tmp_path, run):
    write_modes(tmp_path, MODES_PEAKING, MODES_GAIN, MODES_CHARGE)
    code, figures, err = run("modes")
    assert code == 0, err
    assert figures["peaking_2us_us"] == pytest.approx(2.0, rel=0.01)
    assert figures["peaking_1us_us"] == pytest.approx(1.0, rel=0.01)
    assert figures["peaking_6us_us"] == pytest.approx(6.0, rel=0.01)
    assert figures["peaking_5us_us"] == pytest.approx(5.0, rel=0.01)
    assert figures["gain_6us_mv_fc"] == pytest.approx(45.0, rel=1e-3)
    assert figures["gain_1us_mv_fc"] == pytest.approx(130.0, rel=1e-3)
    assert figures["gain_1us_1na_mv_fc"] == pytest.approx(110.0, rel=1e-3)
    # against the 20000 e- gain at the same leakage, not the 50 pA one
    assert figures["fullscale_1us_error_pct"] == pytest.approx(10.0, rel=1e-2)


def test_modes_full_scale_below_line(tmp_path, run):
    gains = dict(MODES_GAIN, **{"01fs": 99.0})
    write_modes(tmp_path, MODES_PEAKING, gains, MODES_CHARGE)
    code, figures, err = run("modes")
    assert code == 0, err
    assert figures["fullscale_1us_error_pct"] == pytest.approx(-10.0, rel=1e-2)


def test_modes_missing_code_fails(tmp_path, run):
    write_modes(tmp_path, MODES_PEAKING, MODES_GAIN, MODES_CHARGE)
    (tmp_path / "wave_10.txt").unlink()
    code, figures, err = run("modes")
    assert code == 1 and not figures
    assert "wave_10.txt" in err


def test_pulse_other_peaking_and_charge(tmp_path, run):
    # a 400 ns edge moves the time origin 200 ns past t_edge, 20% of the peaking time
    write_pulse(tmp_path, electrons=5000, tau=0.25e-6, edge=400e-9)
    code, figures, err = run("pulse")
    assert code == 0, err
    assert figures["peaking_us"] == pytest.approx(1.0, rel=0.01)
    assert figures["electrons"] == pytest.approx(5000, rel=1e-3)
    assert figures["gain_mv_fc"] == pytest.approx(GAIN, rel=1e-3)


def test_cli_entry_point(tmp_path):
    write_pulse(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    command = [sys.executable, "-m", "telcharge.measure", "pulse"]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "peaking_us = 2" in done.stdout

    (tmp_path / "wave.txt").unlink()
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "wave.txt" in done.stderr


# ------------------------------------------------------------------------------
# Undershoot
# ------------------------------------------------------------------------------
UNDERSHOOT_CASES = {
    "dip": (lambda x: -0.01 * bump(x, 20e-6, 3e-6), 1.0, -1.0),
    "none": (None, 0.0, 0.0),
    "positive_tail": (lambda x: 0.005 * bump(x, 30e-6, 3e-6), 0.0, 0.5),
    "dip_before_peak": (lambda x: -0.02 * bump(x, 0.3e-6, 50e-9), 0.0, 0.0),
}


@pytest.mark.parametrize("case", UNDERSHOOT_CASES)
def test_undershoot(tmp_path, run, case):
    extra, undershoot, tail = UNDERSHOOT_CASES[case]
    amplitude = write_pulse(tmp_path, stop=115e-6, extra=extra)
    code, figures, err = run("undershoot")
    assert code == 0, err
    assert figures["undershoot_pct"] == pytest.approx(undershoot, abs=0.05 if undershoot else 1e-4)
    assert figures["tail_pct"] == pytest.approx(tail, abs=0.01 if tail else 1e-3)
    assert figures["amplitude_mv"] == pytest.approx(amplitude * 1e3, rel=1e-3)


def test_undershoot_needs_100us(tmp_path, run):
    write_pulse(tmp_path, stop=80e-6)
    code, _, err = run("undershoot")
    assert code != 0 and "does not cover" in err


# ------------------------------------------------------------------------------
# Linearity and channel
# ------------------------------------------------------------------------------
LINEARITY_CHARGES = [5000, 10000, 20000, 30000, 40000]


def expected_inl(moved, offset):
    q = np.array(LINEARITY_CHARGES) * E
    a = SLOPE * q
    a[moved] += SLOPE * offset * FULL_SCALE
    k = np.sum(q * a) / np.sum(q * q)
    return 100 * (a - k * q) / (k * FULL_SCALE)


def test_linearity_on_a_line(tmp_path, run):
    write_train(tmp_path, LINEARITY_CHARGES)
    code, figures, err = run("linearity")
    assert code == 0, err
    assert figures["inl_pct"] == pytest.approx(0, abs=0.01)
    assert figures["gain_mv_fc"] == pytest.approx(GAIN, rel=1e-3)


@pytest.mark.parametrize("moved", [0, 2, 4])
@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_linearity_one_point_moved(tmp_path, run, moved, offset):
    offsets = [0.0] * 5
    offsets[moved] = offset
    write_train(tmp_path, LINEARITY_CHARGES, offsets)
    code, figures, err = run("linearity")
    assert code == 0, err
    deviations = expected_inl(moved, offset)
    assert figures["inl_pct"] == pytest.approx(np.max(np.abs(deviations)), abs=0.01)
    for i, deviation in enumerate(deviations, 1):
        assert figures[f"dev_{i}_pct"] == pytest.approx(deviation, abs=0.01)


def test_linearity_moved_middle_point_by_hand(tmp_path, run):
    # 1% of full scale at 20000 e-: slope rises by 0.04*2/30.25, residual 0.04*(1-4/30.25) of 4 units
    write_train(tmp_path, LINEARITY_CHARGES, [0, 0, 0.01, 0, 0])
    _, figures, _ = run("linearity")
    assert figures["inl_pct"] == pytest.approx(100 * 0.04 * (1 - 4 / 30.25) / (4 * (1 + 0.08 / 30.25)), abs=0.01)


CHANNEL_CHARGES = [5000, 20000, 30000, 40000]


@pytest.mark.parametrize("off", [0, 3])
@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_channel_one_event_off(tmp_path, run, off, offset):
    offsets = [0.0] * 4
    offsets[off] = offset
    write_train(tmp_path, CHANNEL_CHARGES, offsets, ref=2)
    code, figures, err = run("channel")
    assert code == 0, err
    assert figures["events_ok"] == 3
    for i in range(4):
        assert figures[f"err_{i + 1}_pct"] == pytest.approx(100 * offsets[i], abs=0.01)
        assert figures[f"peaking_{i + 1}_us"] == pytest.approx(2.0, rel=0.01)


def test_channel_all_good_and_slow_event(tmp_path, run):
    write_train(tmp_path, CHANNEL_CHARGES, ref=2)
    code, figures, err = run("channel")
    assert code == 0, err
    assert figures["events_ok"] == 4

    write_train(tmp_path, CHANNEL_CHARGES, taus=[0.5e-6, 0.5e-6, 0.7e-6, 0.5e-6], ref=2)
    code, figures, err = run("channel")
    assert code == 0, err
    assert figures["events_ok"] == 3
    assert figures["peaking_3_us"] == pytest.approx(2.8, rel=0.01)


def test_channel_line_through_reference(tmp_path, run):
    # moving the reference event tilts the line, so every other event reads off
    write_train(tmp_path, CHANNEL_CHARGES, [0, 0.01, 0, 0], ref=2)
    _, figures, _ = run("channel")
    tilt = (20000 * E) / (20000 * E + 0.01 * FULL_SCALE)
    assert figures["err_4_pct"] == pytest.approx(100 * (tilt - 1), abs=0.01)
    assert figures["err_2_pct"] == pytest.approx(0, abs=1e-3)


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------
def analytic_margin(gain, f1, f2):
    p1, p2 = 1 / f1**2, 1 / f2**2
    u = (-(p1 + p2) + math.sqrt((p1 + p2) ** 2 - 4 * p1 * p2 * (1 - gain**2))) / (2 * p1 * p2)
    f = math.sqrt(u)
    return 180 - math.degrees(math.atan(f / f1) + math.atan(f / f2))


def write_loop(folder, name, gain, f1, f2, start=1.0, stop=1e8, reversed_probe=False):
    """Probe data of a loaded two-pole loop, from its admittance matrix at x and y."""
    frequency = np.logspace(math.log10(start), math.log10(stop), int(20 * math.log10(stop / start)) + 1)
    s = 2j * math.pi * frequency
    g, load = 1e-3, 1e-3 / 9
    driver = gain * (g + load) / g / (1 + s / (2 * math.pi * f1))
    y11, y12, y21, y22 = g + s * (g + load) / (2 * math.pi * f2), g * driver, 0 * s, load + 0 * s
    if reversed_probe:
        y11, y12, y21, y22 = y22, y21, y12, y11
    total = y11 + y12 + y21 + y22
    vx, ip = (y12 + y22) / total, (y21 + y22) / total

    rows = np.column_stack([frequency, vx.real, vx.imag, ip.real, ip.imag])
    lines = [" frequency       vx              vx              ip              ip"]
    lines += [" " + " ".join(f"{x: .8e}" for x in row) for row in rows]
    (folder / f"loop_{name}.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("f2", [50e3, 200e3, 1e6])
def test_phase_margin_numeric(tmp_path, run, f2):
    write_loop(tmp_path, "csa", 1000, 100, f2)
    code, figures, err = run("stability", "csa")
    assert code == 0, err
    assert figures["csa_pm_deg"] == pytest.approx(analytic_margin(1000, 100, f2), abs=1.0)


@pytest.mark.parametrize("order", [(60e3, 400e3), (400e3, 60e3)])
def test_phase_margin_worse_sk(tmp_path, run, order):
    write_loop(tmp_path, "csa", 1000, 100, 1e6)
    write_loop(tmp_path, "pzc", 300, 1e3, 1e6)
    write_loop(tmp_path, "sk1", 1000, 100, order[0])
    write_loop(tmp_path, "sk2", 1000, 100, order[1])
    code, figures, err = run("stability", "csa", "pzc", "sk1", "sk2")
    assert code == 0, err
    assert set(figures) == {"csa_pm_deg", "pzc_pm_deg", "sk1_pm_deg", "sk2_pm_deg", "sk_pm_deg"}
    assert figures["sk_pm_deg"] == pytest.approx(analytic_margin(1000, 100, 60e3), abs=1.0)
    assert figures["pzc_pm_deg"] == pytest.approx(analytic_margin(300, 1e3, 1e6), abs=1.0)


def test_phase_margin_failures(tmp_path, run):
    write_loop(tmp_path, "low", 0.5, 100, 1e6)
    write_loop(tmp_path, "short", 1000, 100, 1e6, stop=1e4)
    write_loop(tmp_path, "turned", 1000, 100, 1e6, reversed_probe=True)
    for name, message in (("low", "below 1"), ("short", "never falls"), ("turned", "below 1"), ("absent", "missing")):
        code, figures, err = run("stability", name)
        assert code != 0 and message in err, name
        assert figures == {}


TINY_LOOP = """tiny loop for the Tian probe
* y -> unity buffer -> RC pole (1 krad/s) -> gain -1000 -> 1k -> x
* x loaded by Cx, y by 9k, so the probe sees loading on both sides
E1 a 0 y 0 1
R1 a b 1k
C1 b 0 1u
E2 c 0 b 0 -1000
Ro c x 1k
Cx x 0 {cx}
Rl y 0 9k
Vprobe x y dc 0 ac 1
Iprobe 0 x dc 0 ac 0
.control
set num_threads=1
ac dec 50 1 1e9
set run1 = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1 1e9
let vx = {{$run1}}.v(x)
let ip = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata loop_tiny.txt vx ip
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
@pytest.mark.parametrize("cx", [560e-12, 1.5e-9])
def test_phase_margin_ngspice(tmp_path, run, cx):
    (tmp_path / "tiny.sp").write_text(TINY_LOOP.format(cx=cx))
    done = subprocess.run(["ngspice", "-b", "tiny.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    code, figures, err = run("stability", "tiny")
    assert code == 0, err

    # T = 1000*9k/10k / ((1 + s/1e3)(1 + s*cx*900)), in rad/s
    f1, f2 = 1e3 / (2 * math.pi), 1 / (2 * math.pi * cx * 900)
    assert figures["tiny_pm_deg"] == pytest.approx(analytic_margin(900, f1, f2), abs=1.0)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------
def corrupt_line(folder, index, text):
    path = folder / "wave.txt"
    lines = path.read_text().splitlines()
    lines[index] = text
    path.write_text("\n".join(lines) + "\n")


def test_missing_files(tmp_path, run):
    write_pulse(tmp_path)
    (tmp_path / "values.txt").unlink()
    code, figures, err = run("pulse")
    assert code != 0 and "values.txt: missing" in err and figures == {}

    write_pulse(tmp_path)
    (tmp_path / "wave.txt").unlink()
    code, _, err = run("pulse")
    assert code != 0 and "wave.txt: missing" in err


def test_missing_value_and_signal(tmp_path, run):
    write_pulse(tmp_path)
    write_values(tmp_path, cinj=CINJ, t_edge=10e-6, polarity=-1)
    code, _, err = run("pulse")
    assert code != 0 and "edge" in err

    write_train(tmp_path, CHANNEL_CHARGES)
    code, _, err = run("channel")
    assert code != 0 and "ref" in err


def test_empty_files(tmp_path, run):
    write_pulse(tmp_path)
    (tmp_path / "wave.txt").write_text("")
    code, _, err = run("pulse")
    assert code != 0 and "empty" in err

    write_pulse(tmp_path)
    (tmp_path / "values.txt").write_text("\n")
    code, _, err = run("pulse")
    assert code != 0 and "empty" in err


def test_truncated_records(tmp_path, run):
    write_pulse(tmp_path, stop=11e-6)
    code, _, err = run("pulse")
    assert code != 0 and "no peak inside" in err

    write_pulse(tmp_path, stop=10.3e-6)
    code, _, err = run("pulse")
    assert code != 0 and "does not cover" in err

    write_pulse(tmp_path)
    path = tmp_path / "wave.txt"
    path.write_text(path.read_text()[:-30])
    code, _, err = run("pulse")
    assert code != 0 and "fields" in err

    write_pulse(tmp_path, t_edge=3e-6)
    code, _, err = run("pulse")
    assert code != 0 and "baseline" in err

    write_train(tmp_path, LINEARITY_CHARGES)
    lines = path.read_text().splitlines()
    keep = [line for line in lines[1:] if float(line.split()[0]) < 135e-6]
    path.write_text("\n".join([lines[0], *keep]) + "\n")
    code, _, err = run("linearity")
    assert code != 0 and "event 5" in err


@pytest.mark.parametrize("text", [" 1.0e-06 1.2 abc 1.4 1.0 1.5", " 1.0e-06 1.2 nan 1.4 1.0 1.5", "garbage"])
def test_garbled_wave(tmp_path, run, text):
    write_pulse(tmp_path)
    corrupt_line(tmp_path, 500, text)
    code, figures, err = run("pulse")
    assert code != 0 and "line 501" in err and figures == {}


def test_garbled_values(tmp_path, run):
    write_pulse(tmp_path)
    with open(tmp_path / "values.txt", "a") as values:
        values.write("cinj and more\n")
    code, _, err = run("pulse")
    assert code != 0 and "not 'name = value'" in err

    write_pulse(tmp_path)
    write_values(tmp_path, cinj=float("nan"), t_edge=10e-6, edge=EDGE, polarity=-1)
    code, _, err = run("pulse")
    assert code != 0 and "cinj" in err


def test_garbled_loop(tmp_path, run):
    write_loop(tmp_path, "csa", 1000, 100, 1e6)
    path = tmp_path / "loop_csa.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "e-x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run("stability", "csa")
    assert code != 0 and "line 41" in err


def test_unknown_values_ignored(tmp_path, run):
    write_pulse(tmp_path)
    with open(tmp_path / "values.txt", "a") as values:
        values.write("loops = csa pzc\nvdd = 3.300000e+00\n")
    code, _, err = run("pulse")
    assert code == 0, err


def test_drifting_baseline(tmp_path, run):
    # 320 mV pulse: limit 0.32 mV between the halves of the 5 us window
    write_pulse(tmp_path, drift=200.0)
    code, figures, err = run("pulse")
    assert code != 0 and "baseline moves" in err and figures == {}

    write_pulse(tmp_path, drift=20.0)
    code, _, err = run("pulse")
    assert code == 0, err


def test_usage(tmp_path, run, monkeypatch):
    assert run("nonsense")[0] != 0
    assert run("pulse", "extra")[0] != 0
    monkeypatch.delenv("SIGNOFF_DIR")
    write_pulse(tmp_path)
    code, _, err = run("pulse")
    assert code != 0 and "SIGNOFF_DIR" in err


# ------------------------------------------------------------------------------
# Core step
# ------------------------------------------------------------------------------
def write_core_step(folder, gain, electrons=20000, sign=1.0, t_edge=10e-6, stop=12e-6):
    """A CSA step of gain mV/fC with a 30 ns rise and a 35 us reset decay."""
    t = time_grid(stop, step=5e-9, corners=[t_edge])
    qa, qb = injection(t, [t_edge], [electrons])
    height = gain * 1e-3 * electrons * E / 1e-15
    x = np.clip(t - t_edge, 0, None)
    csa = 0.9 + sign * height * (1 - np.exp(-x / 30e-9)) * np.exp(-x / 35e-6)
    write_wave(folder, t, {"csa": csa, "qa": qa, "qb": qb})
    write_values(folder, cinj=CINJ, t_edge=t_edge, edge=EDGE)
    return height


@pytest.mark.parametrize("gain, electrons", [(20.2, 20000), (10.0, 5000), (40.0, 40000)])
def test_core_step_gain(tmp_path, run, gain, electrons):
    height = write_core_step(tmp_path, gain, electrons)
    code, figures, err = run("core_step")
    assert code == 0, err
    assert figures["csa_step_mv_fc"] == pytest.approx(gain, rel=0.01)
    assert figures["csa_step_mv"] == pytest.approx(height * 1e3, rel=0.01)
    assert figures["charge_fc"] == pytest.approx(electrons * E * 1e15, rel=1e-3)


def test_core_step_falling_output_fails(tmp_path, run):
    write_core_step(tmp_path, 20.2, sign=-1.0)
    code, figures, err = run("core_step")
    assert code == 1 and not figures
    assert "no positive step" in err


def test_core_step_missing_inputs_fail(tmp_path, run):
    write_core_step(tmp_path, 20.2)
    text = (tmp_path / "wave.txt").read_text().replace("csa ", "out ", 1)
    (tmp_path / "wave.txt").write_text(text)
    code, _, err = run("core_step")
    assert code == 1 and "no signal csa" in err

    write_core_step(tmp_path, 20.2)
    (tmp_path / "values.txt").write_text("cinj = 1e-14\nt_edge = 10u?\nedge = 2e-8\n")
    code, _, err = run("core_step")
    assert code == 1 and "t_edge" in err

    (tmp_path / "values.txt").unlink()
    code, _, err = run("core_step")
    assert code == 1 and "missing" in err


# ------------------------------------------------------------------------------
# Crosstalk between two pixels
# ------------------------------------------------------------------------------
def write_crosstalk(folder, first, second, electrons=40000, t_edge=6e-6, stop=20e-6):
    """A hit pulse and an idle output with two bumps of the given heights (V)
    at 1.3 us and 2.7 us after the edge."""
    t = time_grid(stop, corners=[t_edge])
    qa, qb = injection(t, [t_edge], [electrons])
    amplitude = SLOPE * electrons * E
    idle = 1.45 + first * bump(t, t_edge + 1.3e-6, 0.3e-6) + second * bump(t, t_edge + 2.7e-6, 0.3e-6)
    write_wave(folder, t, {
        "hit": 1.45 - amplitude * crrc4(t, t_edge + EDGE / 2, 0.5e-6),
        "idle": idle,
        "qa": qa,
        "qb": qb,
    })
    write_values(folder, cinj=CINJ, t_edge=t_edge, edge=EDGE, polarity=-1)
    return amplitude


@pytest.mark.parametrize("first, second", [(-2e-3, 1e-3), (1e-3, -2e-3)])
def test_crosstalk_takes_larger_excursion_of_either_sign(tmp_path, run, first, second):
    amplitude = write_crosstalk(tmp_path, first, second)
    code, figures, err = run("crosstalk")
    assert code == 0, err
    assert figures["idle_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["crosstalk_pct"] == pytest.approx(100 * 2e-3 / amplitude, rel=0.01)
    assert figures["crosstalk_e"] == pytest.approx(40000 * 2e-3 / amplitude, rel=0.01)
    assert figures["gain_mv_fc"] == pytest.approx(GAIN, rel=1e-3)


def test_crosstalk_without_idle_output_fails(tmp_path, run):
    write_crosstalk(tmp_path, 1e-3, -1e-3)
    path = tmp_path / "wave.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("idle")
    path.write_text("\n".join(" ".join(f for k, f in enumerate(line.split()) if k != column) for line in lines) + "\n")
    code, _, err = run("crosstalk")
    assert code == 1
    assert "no signal idle" in err


def test_crosstalk_garbled_values_fail(tmp_path, run):
    write_crosstalk(tmp_path, 1e-3, -1e-3)
    (tmp_path / "values.txt").write_text("cinj = ten femto\n")
    code, _, _ = run("crosstalk")
    assert code == 1


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def test_power_passes_clean_log(tmp_path, run):
    (tmp_path / "run.log").write_text("power_mw = 1.65\n")
    code, figures, err = run("power")
    assert code == 0, err
    assert figures == {}


def test_power_refuses_transient_operating_point(tmp_path, run):
    (tmp_path / "run.log").write_text("Transient op started\npower_mw = 1.65\n")
    code, _, err = run("power")
    assert code == 1
    assert "fell back to a transient" in err


def test_power_without_log_fails(tmp_path, run):
    code, _, err = run("power")
    assert code == 1
    assert "run.log" in err


# ------------------------------------------------------------------------------
# Phase margin against Nyquist: turns, unstable and conditionally stable loops
# ------------------------------------------------------------------------------
def pole_loop(gain, poles, frequency=None):
    frequency = np.logspace(0, 9, 1801) if frequency is None else frequency
    loop = gain + 0j * frequency
    for pole in poles:
        loop = loop / (1 + 1j * frequency / pole)
    return frequency, loop


def smooth_turn(frequency, start, stop, degrees):
    """A phase that moves by the given angle between two frequencies, at unit gain."""
    share = np.clip(np.log10(frequency / start) / math.log10(stop / start), 0, 1)
    return np.exp(1j * math.radians(degrees) * (3 * share**2 - 2 * share**3))


def right_half_plane_poles(gain, poles):
    """Closed-loop poles of gain / ((1 + s/p1) ... (1 + s/pn)) with s in rad/s."""
    polynomial = np.poly1d([1.0])
    for pole in poles:
        polynomial = polynomial * np.poly1d([1 / (2 * math.pi * pole), 1])
    return sum(root.real > 0 for root in (polynomial + gain).r)


@pytest.mark.parametrize("gain, poles", [(1e4, (100, 2e4, 3e4, 3e4, 3e4, 3e4)), (1e5, (100, 1e4, 1e4, 1e4, 1e4, 1e4))])
def test_phase_margin_refuses_loops_unstable_beyond_a_turn(gain, poles):
    frequency, loop = pole_loop(gain, poles)
    # both close with two right-half-plane poles, and a fold of the crossover
    # phase into (-360, 0] once read them as +163 and +91.5 degrees
    assert right_half_plane_poles(gain, poles) == 2
    k = np.argmin(np.abs(np.abs(loop) - 1))
    assert np.degrees(np.unwrap(np.angle(loop)))[k] < -270
    with pytest.raises(measure.MeasureError, match="unstable"):
        measure.phase_margin(frequency, loop)


def test_phase_margin_refuses_negative_margin():
    frequency, loop = pole_loop(1000, (100, 2e4, 3e4))
    assert right_half_plane_poles(1000, (100, 2e4, 3e4)) == 2
    with pytest.raises(measure.MeasureError, match="unstable"):
        measure.phase_margin(frequency, loop)


@pytest.mark.parametrize("gain, poles", [(1000, (100, 1e6, 1e7)), (1000, (100, 2e5, 1e7)), (300, (1e3, 1e6))])
def test_phase_margin_stable_pole_loops(gain, poles):
    frequency, loop = pole_loop(gain, poles)
    k = np.argmin(np.abs(np.abs(loop) - 1))
    expected = 180 + math.degrees(np.angle(loop[k]))
    assert right_half_plane_poles(gain, poles) == 0
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.5)


def test_phase_margin_refuses_a_whole_turn_above_unity():
    frequency, loop = pole_loop(1000, (100, 1e6, 1e7))
    turned = loop * smooth_turn(frequency, 1e3, 1e4, -360)
    with pytest.raises(measure.MeasureError, match="unstable"):
        measure.phase_margin(frequency, turned)


def test_phase_margin_refuses_conditionally_stable_loop():
    # the phase dips to about -200 degrees near 10 kHz, where |T| is near 10,
    # and is back near -95 degrees by the crossover
    frequency, loop = pole_loop(1000, (100, 1e6, 1e7))
    dipped = loop * smooth_turn(frequency, 2e3, 1e4, -110) * smooth_turn(frequency, 1e4, 5e4, 110)
    k = np.argmin(np.abs(np.abs(dipped) - 1))
    assert 180 + math.degrees(np.angle(dipped[k])) > 60
    with pytest.raises(measure.MeasureError, match="conditionally"):
        measure.phase_margin(frequency, dipped)


def test_phase_margin_ignores_turns_below_unity():
    frequency, loop = pole_loop(1000, (100, 1e6, 1e7))
    turned = loop * smooth_turn(frequency, 1e8, 5e8, -720)
    assert measure.phase_margin(frequency, turned) == pytest.approx(measure.phase_margin(frequency, loop), abs=0.01)


@pytest.mark.parametrize("order", [(70, 40), (40, 70)])
def test_phase_margin_worst_crossover(order):
    """|T| falls through 1 near 300 kHz, rises above 1 again between 2 and
    3 MHz and falls for good; the worse crossover is the figure, whichever
    comes first."""
    frequency = np.logspace(0, 9, 1801)
    first, second = order
    magnitude = 3e5 / frequency
    magnitude = np.where((frequency > 2e6) & (frequency < 3e6), 2.0, magnitude)
    phase = np.where(frequency < 1e6, first - 180, second - 180)
    loop = magnitude * np.exp(1j * np.radians(phase))
    assert measure.phase_margin(frequency, loop) == pytest.approx(min(order), abs=0.01)


def test_phase_margin_refuses_garbled_sweeps():
    frequency, loop = pole_loop(1000, (100, 1e6, 1e7), np.logspace(0, 9, 10))
    with pytest.raises(measure.MeasureError, match="coarse"):
        measure.phase_margin(frequency, loop * smooth_turn(frequency, 1e3, 1e5, -170))
    with pytest.raises(measure.MeasureError, match="equal length"):
        measure.phase_margin(frequency[:-1], loop)
    frequency, loop = pole_loop(1000, (100,), np.logspace(0, 4, 81))
    with pytest.raises(measure.MeasureError, match="for good"):
        measure.phase_margin(frequency, loop)


# ---- loops of the wrong sign ----------------------------------------------------
CASES = Path(__file__).parent / "cases"


def recorded_loop(tmp_path, name):
    """The recorded sweep without its comment header, read as a loop file."""
    lines = (CASES / name).read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(line for line in lines if not line.startswith("*")) + "\n")
    return measure.read_loop(path)


def test_phase_margin_recorded_csa_loop(tmp_path):
    frequency, loop = recorded_loop(tmp_path, "loop_csa_tt.txt")
    assert measure.phase_margin(frequency, loop, "csa") == pytest.approx(86.68, abs=0.01)


def test_phase_margin_refuses_reversed_csa_loop(tmp_path):
    # the sweep starts near -90 degrees, so its negation starts near +90 and
    # crosses unity near +87 degrees, which once read as a 267 degree margin
    frequency, loop = recorded_loop(tmp_path, "loop_csa_tt.txt")
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        measure.phase_margin(frequency, -loop, "csa")


def test_phase_margin_refuses_reversed_synthetic_loop():
    frequency, loop = pole_loop(1000, (3, 1e7), np.logspace(1, 9, 801))
    assert measure.phase_margin(frequency, loop) == pytest.approx(90.0, abs=0.5)
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        measure.phase_margin(frequency, -loop)


def test_phase_margin_refuses_crossover_above_zero():
    # starts at -10 degrees, as a loop of the right sign does, but has turned
    # to +30 degrees by the time |T| falls through 1
    frequency, loop = pole_loop(1000, (1e5,))
    loop = np.abs(loop) * np.exp(1j * np.radians(-10)) * smooth_turn(frequency, 1e5, 1e7, 40)
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        measure.phase_margin(frequency, loop)
