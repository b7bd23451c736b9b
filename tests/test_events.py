# ------------------------------------------------------------------------------
# test_events.py : synthetic-waveform tests for telcharge.events
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from telcharge import events  # noqa: E402
from tests.waves import crrc4, post_runner, write_values, write_wave  # noqa: E402

E = 1.602176634e-19
CINJ = 10e-15
EDGE = 20e-9
GAIN = 100.0                       # mV/fC
SLOPE = GAIN * 1e-3 / 1e-15        # V/C
T_OVERLOAD = 2e-6
T_GAIN = 12e-6
STOP = 15e-6


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------
def time_grid(step=10e-9, seed=3):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.5, 1.5, int(1.2 * STOP / step)))))
    corners = [T_OVERLOAD, T_OVERLOAD + EDGE, T_GAIN, T_GAIN + EDGE, STOP]
    return np.unique(np.concatenate((t[t < STOP], corners)))


def step(t, t_edge, electrons):
    ramp = np.clip((t - t_edge) / EDGE, 0, 1)
    return 1.0 - electrons * E / CINJ * ramp, np.full_like(t, 1.5)


def bump(t, centre, width=0.3e-6):
    return np.exp(-0.5 * ((t - centre) / width) ** 2)


def write_overload(folder, first, second, test_electrons=40000, gain=GAIN, sign=1, t_gain=T_GAIN,
                   overload_electrons=150000):
    """The idle output with two bumps of the given heights (V) after the
    overload, then its own test pulse."""
    t = time_grid()
    amplitude = gain * 1e-3 / 1e-15 * test_electrons * E
    idle = (1.45 + first * bump(t, T_OVERLOAD + 1.3e-6) + second * bump(t, T_OVERLOAD + 3e-6)
            - sign * amplitude * crrc4(t, T_GAIN + EDGE / 2, 0.5e-6))
    overload_a, overload_b = step(t, T_OVERLOAD, overload_electrons)
    gain_a, gain_b = step(t, T_GAIN, test_electrons)
    write_wave(folder, t, {"idle": idle, "overload_a": overload_a, "overload_b": overload_b,
                           "gain_a": gain_a, "gain_b": gain_b})
    write_values(folder, cinj=CINJ, t_overload=T_OVERLOAD, t_gain=t_gain, edge=EDGE, polarity=-1)
    return amplitude


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    return post_runner(events.main, tmp_path, monkeypatch, capsys)


def write_simultaneous(folder, first, second, electrons=40000, sign=1):
    """One hit pixel's pulse and the idle output with two bumps of the given
    heights (V), all from an edge at T_OVERLOAD."""
    t = time_grid()
    amplitude = SLOPE * electrons * E
    idle = 1.45 + first * bump(t, T_OVERLOAD + 1.3e-6) + second * bump(t, T_OVERLOAD + 6e-6)
    qa, qb = step(t, T_OVERLOAD, electrons)
    write_wave(folder, t, {"hit": 1.45 - sign * amplitude * crrc4(t, T_OVERLOAD + EDGE / 2, 0.5e-6),
                           "idle": idle, "qa": qa, "qb": qb})
    write_values(folder, cinj=CINJ, t_edge=T_OVERLOAD, edge=EDGE, polarity=-1)
    return amplitude


# ------------------------------------------------------------------------------
# Overload
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(3e-3, -1e-3), (-1e-3, 3e-3)])
def test_larger_excursion_of_either_sign(tmp_path, run, first, second):
    amplitude = write_overload(tmp_path, first, second)
    code, figures, err = run("overload")
    assert code == 0, err
    assert figures["overload_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["overload_e"] == pytest.approx(40000 * 3e-3 / amplitude, rel=0.01)
    assert figures["overload_charge_e"] == pytest.approx(150000, rel=1e-3)
    assert figures["idle_gain_mv_fc"] == pytest.approx(GAIN, rel=1e-3)


def test_electrons_follow_the_idle_pixels_own_gain(tmp_path, run):
    write_overload(tmp_path, -2e-3, 1e-3, test_electrons=20000, gain=50.0)
    code, figures, err = run("overload")
    assert code == 0, err
    assert figures["idle_gain_mv_fc"] == pytest.approx(50.0, rel=1e-3)
    assert figures["overload_e"] == pytest.approx(2e-3 / (50.0 * 1e-3 / 1e-15) / E, rel=0.01)


@pytest.mark.parametrize("electrons", [148800, 151200])
def test_overload_charge_within_tolerance(tmp_path, run, electrons):
    write_overload(tmp_path, 3e-3, -1e-3, overload_electrons=electrons)
    code, figures, err = run("overload")
    assert code == 0, err
    assert figures["overload_charge_e"] == pytest.approx(electrons, rel=1e-3)


@pytest.mark.parametrize("electrons", [133000, 160000, 75000, 300000, -150000])
def test_overload_charge_off_target_fails(tmp_path, run, electrons):
    write_overload(tmp_path, 3e-3, -1e-3, overload_electrons=electrons)
    code, _, err = run("overload")
    assert code == 1
    assert "went through Cinj" in err


def test_missing_idle_output_fails(tmp_path, run):
    write_overload(tmp_path, 1e-3, -1e-3)
    path = tmp_path / "wave.txt"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("idle")
    path.write_text("\n".join(" ".join(f for k, f in enumerate(line.split()) if k != column) for line in lines) + "\n")
    code, _, err = run("overload")
    assert code == 1
    assert "no signal idle" in err


def test_garbled_values_fail(tmp_path, run):
    write_overload(tmp_path, 1e-3, -1e-3)
    (tmp_path / "values.txt").write_text("cinj = ten femto\n")
    code, _, _ = run("overload")
    assert code == 1


@pytest.mark.parametrize("sign", [0, -1])
def test_missing_or_reversed_test_pulse_fails(tmp_path, run, sign):
    write_overload(tmp_path, 1e-3, -1e-3, sign=sign)
    code, _, err = run("overload")
    assert code == 1
    assert "test pulse" in err


def test_test_pulse_before_the_overload_fails(tmp_path, run):
    write_overload(tmp_path, 1e-3, -1e-3, t_gain=1e-6)
    code, _, err = run("overload")
    assert code == 1
    assert "does not follow" in err


# ------------------------------------------------------------------------------
# Simultaneous hits
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(2e-3, -1e-3), (-1e-3, 2e-3)])
def test_simultaneous_larger_excursion_of_either_sign(tmp_path, run, first, second):
    amplitude = write_simultaneous(tmp_path, first, second)
    code, figures, err = run("simultaneous")
    assert code == 0, err
    assert figures["idle_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["crosstalk_pct"] == pytest.approx(100 * 2e-3 / amplitude, rel=0.01)
    assert figures["crosstalk_e"] == pytest.approx(40000 * 2e-3 / amplitude, rel=0.01)
    assert figures["gain_mv_fc"] == pytest.approx(GAIN, rel=1e-3)


def test_simultaneous_missing_hit_fails(tmp_path, run):
    write_simultaneous(tmp_path, 1e-3, -1e-3)
    path = tmp_path / "wave.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line.replace("hit", "hat", 1) for line in lines) + "\n")
    code, _, err = run("simultaneous")
    assert code == 1
    assert "no signal hit" in err


@pytest.mark.parametrize("sign", [0, -1])
def test_simultaneous_missing_or_reversed_hit_pulse_fails(tmp_path, run, sign):
    write_simultaneous(tmp_path, 1e-3, -1e-3, sign=sign)
    code, _, err = run("simultaneous")
    assert code == 1
    assert "hit" in err


def test_simultaneous_garbled_values_fail(tmp_path, run):
    write_simultaneous(tmp_path, 1e-3, -1e-3)
    (tmp_path / "values.txt").write_text("t_edge = 1.1u\n")
    code, _, _ = run("simultaneous")
    assert code == 1
