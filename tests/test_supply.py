# ------------------------------------------------------------------------------
# test_supply.py : synthetic-waveform tests for telcharge.supply
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from telcharge import supply  # noqa: E402
from tests.waves import crrc4, post_runner, write_values, write_wave  # noqa: E402

E = 1.602176634e-19
CINJ = 10e-15
EDGE = 20e-9
GAIN = 100.0                       # mV/fC
SLOPE = GAIN * 1e-3 / 1e-15        # V/C


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------
def time_grid(stop, step, start=0.0, seed=1, breakpoints=()):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * (stop - start) / step) + 10)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.unique(np.concatenate((t, np.asarray(breakpoints, dtype=float), [stop])))


def injection(t, t_edge, electrons):
    ramp = np.clip((t - t_edge) / EDGE, 0, 1)
    return 1.0 - electrons * E / CINJ * ramp, np.full_like(t, 1.5)


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    return post_runner(supply.main, tmp_path, monkeypatch, capsys)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
def write_startup(folder, taus, ends, finals, ramp_end=5e-6, stop=400e-6):
    """Each signal rises to its end value, and the operating point gives its final."""
    t = time_grid(stop, 50e-9)
    signals = {f"s{i}": end * (1 - np.exp(-t / tau)) for i, (tau, end) in enumerate(zip(taus, ends), 1)}
    write_wave(folder, t, signals)
    write_values(folder, t_ramp_end=ramp_end, **{f"op_s{i}": final for i, final in enumerate(finals, 1)})


def test_settle_against_operating_point(tmp_path, run):
    # 2% of the final is reached at tau ln(50): 39.12 us for tau = 10 us, less a 5 us ramp
    write_startup(tmp_path, [10e-6], [1.5], [1.5])
    code, figures, err = run("startup")
    assert code == 0, err
    assert figures["settle_s1_us"] == pytest.approx(10 * math.log(50) - 5, abs=0.05)
    assert figures["settle_us"] == figures["settle_s1_us"]


def test_settle_uses_operating_point_not_tail(tmp_path, run):
    # The record ends 1% below an operating point of 1.515, so the 2% band is
    # left at 1.515 - 0.0303 = 1.4847, where exp(-t/tau) = 0.0153 / 1.5.
    write_startup(tmp_path, [10e-6], [1.5], [1.515])
    code, figures, err = run("startup")
    assert code == 0, err
    expected = 10 * math.log(1.5 / (1.5 - (1.515 - 0.02 * 1.515))) - 5
    assert figures["settle_s1_us"] == pytest.approx(expected, abs=0.05)
    assert expected > 10 * math.log(50) - 5 + 5


@pytest.mark.parametrize("taus", [[10e-6, 20e-6], [20e-6, 10e-6]])
def test_settle_worst_signal(tmp_path, run, taus):
    write_startup(tmp_path, taus, [1.5, -5e-6], [1.5, -5e-6])
    code, figures, err = run("startup")
    assert code == 0, err
    assert figures["settle_us"] == pytest.approx(20 * math.log(50) - 5, abs=0.05)
    assert min(figures["settle_s1_us"], figures["settle_s2_us"]) == pytest.approx(10 * math.log(50) - 5, abs=0.05)


def test_settle_floor_at_ramp_end(tmp_path, run):
    write_startup(tmp_path, [1e-6], [1.0], [1.0], ramp_end=20e-6)
    _, figures, _ = run("startup")
    assert figures["settle_s1_us"] == 0


def test_startup_failures(tmp_path, run):
    write_startup(tmp_path, [10e-6, 10e-6], [1.0, 0.0], [1.0, 0.0])
    code, _, err = run("startup")
    assert code != 0 and "zero" in err

    write_startup(tmp_path, [10e-6], [1.0], [1.0], stop=150e-6)
    code, _, err = run("startup")
    assert code != 0 and "shorter" in err

    write_startup(tmp_path, [10e-6], [1.0], [1.1])
    code, _, err = run("startup")
    assert code != 0 and "never settles" in err

    write_startup(tmp_path, [10e-6, 10e-6], [1.0, 1.0], [1.0, 1.0])
    write_values(tmp_path, t_ramp_end=5e-6, op_s1=1.0)
    code, _, err = run("startup")
    assert code != 0 and "op_s2" in err


# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------
def write_powerup(folder, final=1.2, tau=50e-6, ramp_end=1e-6, t_edge=1e-3, electrons=20000, polarity=-1,
                  offset=0.0, **extra):
    stop = t_edge + 30e-6
    t = time_grid(stop, 200e-9, breakpoints=[ramp_end, t_edge, t_edge + EDGE])
    out = (final + offset) * (1 - np.exp(-np.clip(t - ramp_end, 0, None) / tau))
    out = out + polarity * SLOPE * electrons * E * crrc4(t, t_edge + EDGE / 2, 0.5e-6)
    qa, qb = injection(t, t_edge, electrons)
    write_wave(folder, t, {"out": out, "qa": qa, "qb": qb})
    values = dict(t_ramp_end=ramp_end, op_out=final, cinj=CINJ, t_edge=t_edge, edge=EDGE, polarity=-1,
                  start_in=1e-18, start_out=-2e-18)
    values.update(extra)
    write_values(folder, **values)


def test_powerup_figures(tmp_path, run):
    # band is 1% of 100 mV/fC x 6.41 fC = 6.41 mV; 1.2 exp(-t/50 us) falls to it at 50 us ln(1.2/0.00641)
    write_powerup(tmp_path)
    code, figures, err = run("powerup")
    assert code == 0, err
    band = 0.01 * SLOPE * 40000 * E
    assert figures["band_mv"] == pytest.approx(band * 1e3, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(50 * math.log(1.2 / band), abs=0.2)
    assert figures["gain_mv_fc"] == pytest.approx(GAIN, rel=2e-3)
    assert figures["charge_fc"] == pytest.approx(20000 * E * 1e15, rel=1e-5)


def test_powerup_slower_baseline(tmp_path, run):
    write_powerup(tmp_path, tau=100e-6)
    code, figures, err = run("powerup")
    assert code == 0, err
    assert figures["settle_us"] == pytest.approx(100 * math.log(1.2 / (0.01 * SLOPE * 40000 * E)), abs=0.4)


def test_powerup_failures(tmp_path, run):
    # baseline ends 10 mV off its operating point
    write_powerup(tmp_path, offset=0.010)
    code, _, err = run("powerup")
    assert code != 0 and "never settles" in err

    # settles at 190.5 us ln(1.2 / 0.00641) = 997 us, inside the event's 5 us baseline
    write_powerup(tmp_path, tau=190.5e-6)
    code, _, err = run("powerup")
    assert code != 0 and "baseline" in err

    # event of the wrong sign
    write_powerup(tmp_path, polarity=1)
    code, _, err = run("powerup")
    assert code != 0 and "polarity" in err

    write_powerup(tmp_path)
    write_values(tmp_path, t_ramp_end=1e-6, cinj=CINJ, t_edge=1e-3, edge=EDGE, polarity=-1, start_in=0.0)
    code, _, err = run("powerup")
    assert code != 0 and "op_out" in err

    # a transient that starts from a nodeset, not from zero
    write_powerup(tmp_path, start_in=1.43)
    code, _, err = run("powerup")
    assert code != 0 and "start_in" in err

    write_powerup(tmp_path)
    text = "".join(line + "\n" for line in (tmp_path / "values.txt").read_text().splitlines()
                   if not line.startswith("start_"))
    (tmp_path / "values.txt").write_text(text)
    code, _, err = run("powerup")
    assert code != 0 and "start_" in err


# ------------------------------------------------------------------------------
# Baseline
# ------------------------------------------------------------------------------
def write_baseline(folder, per_volt=0.02, per_amp=0.25e9, **override):
    t_edge = 10e-6
    t = time_grid(40e-6, 10e-9, breakpoints=[t_edge, t_edge + EDGE])
    qa, qb = injection(t, t_edge, 20000)
    out = 1.4 - SLOPE * 20000 * E * crrc4(t, t_edge + EDGE / 2, 0.5e-6)
    write_wave(folder, t, {"out": out, "qa": qa, "qb": qb})
    values = dict(vdd_low=3.0, vdd_high=3.6, out_vdd_low=1.4, out_vdd_high=1.4 + 0.6 * per_volt,
                  il_low=50e-12, il_high=1e-9, out_il_low=1.4, out_il_high=1.4 + 0.95e-9 * per_amp,
                  cinj=CINJ, t_edge=t_edge, edge=EDGE, polarity=-1)
    values.update(override)
    write_values(folder, **values)


def test_baseline_figures(tmp_path, run):
    # 20 mV/V at 100 mV/fC (0.016 mV per electron) is 1.25 e- per mV of supply
    write_baseline(tmp_path)
    code, figures, err = run("baseline")
    assert code == 0, err
    assert figures["out_vdd_mv_per_v"] == pytest.approx(20, rel=1e-6)
    assert figures["out_vdd_e_per_mv"] == pytest.approx(0.02e-3 / (GAIN * 1e-3 / 1e-15 * E), rel=3e-3)
    assert figures["out_vdd_e_per_mv"] == pytest.approx(1.248, rel=3e-3)
    assert figures["out_leak_mv_per_pa"] == pytest.approx(0.25, rel=1e-6)
    assert figures["gain_mv_fc"] == pytest.approx(GAIN, rel=2e-3)


def test_baseline_falling_output(tmp_path, run):
    write_baseline(tmp_path, per_volt=-0.5, per_amp=-0.25e9)
    code, figures, err = run("baseline")
    assert code == 0, err
    assert figures["out_vdd_mv_per_v"] == pytest.approx(-500, rel=1e-6)
    assert figures["out_vdd_e_per_mv"] == pytest.approx(31.2, rel=3e-3)
    assert figures["out_leak_mv_per_pa"] == pytest.approx(-0.25, rel=1e-6)


def test_baseline_failures(tmp_path, run):
    write_baseline(tmp_path, vdd_low=3.6, vdd_high=3.0)
    code, _, err = run("baseline")
    assert code != 0 and "rise" in err

    write_baseline(tmp_path)
    text = (tmp_path / "values.txt").read_text().replace("out_il_high", "out_il_hi")
    (tmp_path / "values.txt").write_text(text)
    code, _, err = run("baseline")
    assert code != 0 and "out_il_high" in err

    write_baseline(tmp_path)
    (tmp_path / "wave.txt").unlink()
    code, _, err = run("baseline")
    assert code != 0 and "missing" in err


def test_usage(tmp_path, run, monkeypatch):
    assert run("nonsense")[0] != 0
    assert run("startup", "extra")[0] != 0
    monkeypatch.delenv("SIGNOFF_DIR")
    code, _, err = run("startup")
    assert code != 0 and "SIGNOFF_DIR" in err
