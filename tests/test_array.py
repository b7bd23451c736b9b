# ------------------------------------------------------------------------------
# test_array.py : synthetic-waveform tests for telcharge.array
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from telcharge import array  # noqa: E402
from tests.waves import crrc4, post_runner, write_values, write_wave  # noqa: E402

E = 1.602176634e-19
CINJ = 10e-15
EDGE = 20e-9
GAIN = 100.0                       # mV/fC
SLOPE = GAIN * 1e-3 / 1e-15        # V/C


def time_grid(stop, step, breakpoints=(), seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.unique(np.concatenate((t[t < stop], np.asarray(breakpoints, dtype=float), [stop])))


def injection(t, t_edge, electrons):
    ramp = np.clip((t - t_edge) / EDGE, 0, 1)
    return 1.0 - electrons * E / CINJ * ramp, np.full_like(t, 1.5)


def bump(t, center, width):
    return np.exp(-((t - center) / width) ** 2)


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    return post_runner(array.main, tmp_path, monkeypatch, capsys)


# ------------------------------------------------------------------------------
# One pixel hit
# ------------------------------------------------------------------------------
def write_transient(folder, heights, t_edge=6e-6, stop=20e-6):
    """The first pixel's pulse and one idle output per height (V), each with a
    bump 2 us after the edge."""
    t = time_grid(stop, 10e-9, [t_edge, t_edge + EDGE])
    qa, qb = injection(t, t_edge, 40000)
    amplitude = SLOPE * 40000 * E
    signals = {"hit": 1.45 - amplitude * crrc4(t, t_edge + EDGE / 2, 0.5e-6)}
    for number, height in enumerate(heights, 1):
        signals[f"idle{number}"] = 1.45 + 0.001 * number + height * bump(t, t_edge + 2e-6, 0.3e-6)
    signals.update(qa=qa, qb=qb)
    write_wave(folder, t, signals)
    write_values(folder, cinj=CINJ, t_edge=t_edge, edge=EDGE, polarity=-1)
    return amplitude


@pytest.mark.parametrize("heights, worst", [([0.5e-3, -2e-3, 1e-3], 2), ([1e-3, 0.5e-3, -2e-3], 3),
                                            ([2e-3, -1e-3, 0.5e-3], 1)])
def test_transient_takes_the_worst_neighbour(tmp_path, run, heights, worst):
    amplitude = write_transient(tmp_path, heights)
    code, figures, err = run("transient")
    assert code == 0, err
    assert figures["worst_pixel"] == worst
    assert figures["idle_pixels"] == 3
    assert figures["idle_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["crosstalk_pct"] == pytest.approx(100 * 2e-3 / amplitude, rel=0.01)
    assert figures["crosstalk_e"] == pytest.approx(40000 * 2e-3 / amplitude, rel=0.01)
    assert figures["gain_mv_fc"] == pytest.approx(GAIN, rel=1e-3)


def test_transient_failures(tmp_path, run):
    write_transient(tmp_path, [1e-3])
    text = (tmp_path / "wave.txt").read_text().replace("idle1", "other", 1)
    (tmp_path / "wave.txt").write_text(text)
    code, _, err = run("transient")
    assert code == 1 and "no idle signals" in err

    write_transient(tmp_path, [1e-3, 1e-3, 1e-3])
    text = (tmp_path / "wave.txt").read_text().replace("idle2", "idle7", 1)
    (tmp_path / "wave.txt").write_text(text)
    code, _, err = run("transient")
    assert code == 1 and "gap" in err

    write_transient(tmp_path, [1e-3])
    (tmp_path / "values.txt").write_text("cinj = ten femto\n")
    code, _, _ = run("transient")
    assert code == 1

    (tmp_path / "wave.txt").unlink()
    write_values(tmp_path, cinj=CINJ, t_edge=6e-6, edge=EDGE, polarity=-1)
    code, _, err = run("transient")
    assert code == 1 and "missing" in err

    assert run("other")[0] == 2


# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------
def write_powerup(folder, taus, final=1.2, ramp_end=1e-6, t_edge=1e-3, offset=0.0, **extra):
    stop = t_edge + 30e-6
    t = time_grid(stop, 200e-9, [ramp_end, t_edge, t_edge + EDGE])
    signals = {}
    for number, tau in enumerate(taus):
        signals[f"out{number}"] = (final + offset * (number == len(taus) - 1)) * (
            1 - np.exp(-np.clip(t - ramp_end, 0, None) / tau))
    signals["out0"] = signals["out0"] - SLOPE * 20000 * E * crrc4(t, t_edge + EDGE / 2, 0.5e-6)
    qa, qb = injection(t, t_edge, 20000)
    write_wave(folder, t, {**signals, "qa": qa, "qb": qb})
    values = dict(t_ramp_end=ramp_end, cinj=CINJ, t_edge=t_edge, edge=EDGE, polarity=-1, start_in=1e-18)
    values.update({f"op_out{number}": final for number in range(len(taus))})
    values.update({f"start_out{number}": 0.0 for number in range(len(taus))})
    values.update(extra)
    write_values(folder, **values)


@pytest.mark.parametrize("taus, slowest", [([50e-6, 100e-6, 20e-6], 1), ([100e-6, 20e-6, 50e-6], 0)])
def test_powerup_takes_the_slowest_pixel(tmp_path, run, taus, slowest):
    # band is 1% of 100 mV/fC x 6.41 fC = 6.41 mV; the target is the level at the
    # event, 1.2 (1 - exp(-T/tau)), so 1.2 exp(-t/tau) falls to band + 1.2 exp(-T/tau)
    write_powerup(tmp_path, taus)
    code, figures, err = run("powerup")
    assert code == 0, err
    band = 0.01 * SLOPE * 40000 * E

    def settle(tau, wait=1e-3 - 1e-6):
        return tau * 1e6 * math.log(1.2 / (band + 1.2 * math.exp(-wait / tau)))

    assert figures["band_mv"] == pytest.approx(band * 1e3, rel=1e-3)
    assert figures["slowest_pixel"] == slowest
    assert figures["settle_us"] == pytest.approx(settle(100e-6), abs=0.4)
    assert figures["settle_out2_us"] == pytest.approx(settle(taus[2]), abs=0.4)
    assert figures["gain_mv_fc"] == pytest.approx(GAIN, rel=2e-3)
    assert figures["op_offset_mv"] == pytest.approx(1.2e3 * math.exp(-(1e-3 - 1e-6) / 100e-6), abs=0.01)


def test_powerup_failures(tmp_path, run):
    # the last pixel ends 10 mV off its operating point, which is printed, not judged
    write_powerup(tmp_path, [50e-6, 50e-6], offset=0.010)
    code, figures, err = run("powerup")
    assert code == 0, err
    assert figures["op_offset_mv"] == pytest.approx(10.0, abs=0.01)

    # the last pixel still drifts by more than the band at the event
    write_powerup(tmp_path, [50e-6, 800e-6])
    code, _, err = run("powerup")
    assert code == 1 and "out1" in err

    write_powerup(tmp_path, [50e-6, 50e-6], start_out1=1.2)
    code, _, err = run("powerup")
    assert code == 1 and "start_out1" in err

    write_powerup(tmp_path, [50e-6, 50e-6])
    text = "".join(line + "\n" for line in (tmp_path / "values.txt").read_text().splitlines()
                   if not line.startswith("op_out1"))
    (tmp_path / "values.txt").write_text(text)
    code, _, err = run("powerup")
    assert code == 1 and "op_out1" in err

    write_powerup(tmp_path, [50e-6, 50e-6])
    text = (tmp_path / "wave.txt").read_text().replace("out0", "outx", 1)
    (tmp_path / "wave.txt").write_text(text)
    code, _, err = run("powerup")
    assert code == 1 and "out0" in err
