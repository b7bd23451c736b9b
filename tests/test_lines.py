# ------------------------------------------------------------------------------
# test_lines.py : synthetic-curve tests for telcharge.lines
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from telcharge import lines  # noqa: E402
from telcharge.measure import MeasureError  # noqa: E402
from tests.waves import post_runner, write_values  # noqa: E402

GOHM = 1e9
PICO = 1e-12


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------
def write_sweep(path, offsets, name, values):
    lines_out = [f" {'v-sweep':<16}{name:<16}"]
    lines_out += [f" {x: .10e} {y: .10e}" for x, y in zip(offsets, values)]
    path.write_text("\n".join(lines_out) + "\n")


def sweep(span, step):
    return np.linspace(-span, span, int(round(2 * span / step)) + 1)


def write_bench(folder, vref_pa=0.5, vrefpz_pa=0.2, vref_gohm=1.0, vrefpz_gohm=5.0, vref_gain=0.2, vrefpz_gain=-1.4,
                standing_pa=0.1):
    write_values(folder, vref_pa=vref_pa, vrefpz_pa=vrefpz_pa, out_mv=1465.0)
    curve = sweep(60e-3, 0.5e-3)
    write_sweep(folder / "curve_vref.txt", curve, "line", curve / (vref_gohm * GOHM) + standing_pa * PICO)
    write_sweep(folder / "curve_vrefpz.txt", curve, "line", curve / (vrefpz_gohm * GOHM))
    taps = sweep(20e-3, 0.5e-3)
    write_sweep(folder / "shift_vref.txt", taps, "shift", vref_gain * taps)
    write_sweep(folder / "shift_vrefpz.txt", taps, "shift", vrefpz_gain * taps)


@pytest.fixture
def run(monkeypatch, capsys):
    return lambda folder, *argv: post_runner(lines.main, folder, monkeypatch, capsys)(*argv)


# ------------------------------------------------------------------------------
# Drop through a curve
# ------------------------------------------------------------------------------
def test_drop_on_a_linear_line():
    offsets = sweep(20e-3, 0.5e-3)
    currents = offsets / GOHM + 0.1 * PICO
    drop = lines.line_drop(offsets, currents, 0.5 * PICO, "vref")
    assert drop == pytest.approx(8e-3, rel=1e-6)
    assert lines.line_drop(offsets, currents, -0.5 * PICO, "vref") == pytest.approx(-8e-3, rel=1e-6)
    assert lines.line_drop(offsets, currents, 0.5 * PICO, "vref", pixels=1) == pytest.approx(0.5e-3, rel=1e-6)


def test_drop_on_a_bending_line():
    # a pseudo-resistor's sinh law, 1 Gohm near zero and softer further out
    offsets = sweep(60e-3, 0.1e-3)
    scale = 25e-3
    currents = scale / GOHM * np.sinh(offsets / scale)
    drop = lines.line_drop(offsets, currents, 2 * PICO, "vref")
    assert drop == pytest.approx(scale * np.arcsinh(32 * PICO * GOHM / scale), rel=1e-3)
    assert drop < 32e-3


def test_resistance_of_the_line():
    offsets = sweep(20e-3, 0.5e-3)
    assert lines.line_resistance(offsets, offsets / (2 * GOHM) - 1 * PICO, "vref") == pytest.approx(2 * GOHM, rel=1e-6)


def test_current_outside_the_sweep_is_refused():
    offsets = sweep(10e-3, 0.5e-3)
    currents = offsets / GOHM
    with pytest.raises(MeasureError, match="outside the swept"):
        lines.line_drop(offsets, currents, 1 * PICO, "vref")
    with pytest.raises(MeasureError, match="outside the swept"):
        lines.line_drop(offsets, currents, -1 * PICO, "vref")


def test_curve_that_turns_back_is_refused():
    offsets = sweep(10e-3, 0.5e-3)
    currents = np.abs(offsets) / GOHM
    with pytest.raises(MeasureError, match="does not rise"):
        lines.line_drop(offsets, currents, 1e-3 * PICO, "vref")


def test_shift_outside_the_sweep_is_refused():
    taps = sweep(5e-3, 0.5e-3)
    assert lines.output_shift(taps, 2 * taps + 1e-3, 2e-3, "vref") == pytest.approx(4e-3, rel=1e-9)
    with pytest.raises(MeasureError, match="outside the swept"):
        lines.output_shift(taps, 2 * taps, 6e-3, "vref")


# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------
def test_bench_figures(tmp_path, run):
    write_bench(tmp_path)
    code, figures, err = run(tmp_path)
    assert code == 0, err
    assert figures["array_vref_drop_mv"] == pytest.approx(8.0, rel=1e-4)
    assert figures["array_vrefpz_drop_mv"] == pytest.approx(16.0, rel=1e-4)
    assert figures["vref_line_gohm"] == pytest.approx(1.0, rel=1e-4)
    assert figures["vrefpz_line_gohm"] == pytest.approx(5.0, rel=1e-4)
    assert figures["out_shift_signed_mv"] == pytest.approx(0.2 * 8.0 - 1.4 * 16.0, rel=1e-4)
    assert figures["array_out_shift_mv"] == pytest.approx(1.4 * 16.0 - 0.2 * 8.0, rel=1e-4)


@pytest.mark.parametrize("vref_gain, vrefpz_gain", [(0.5, -0.1), (-0.1, 0.5)])
def test_bench_shifts_add_in_either_order(tmp_path, run, vref_gain, vrefpz_gain):
    write_bench(tmp_path, vref_pa=0.25, vrefpz_pa=0.05, vrefpz_gohm=4.0, vref_gain=vref_gain, vrefpz_gain=vrefpz_gain)
    code, figures, err = run(tmp_path)
    assert code == 0, err
    assert figures["array_vref_drop_mv"] == pytest.approx(4.0, rel=1e-4)
    assert figures["array_vrefpz_drop_mv"] == pytest.approx(3.2, rel=1e-4)
    assert figures["out_shift_signed_mv"] == pytest.approx(4.0 * vref_gain + 3.2 * vrefpz_gain, rel=1e-4)


def test_bench_source_current_gives_a_rise(tmp_path, run):
    write_bench(tmp_path, vref_pa=-0.5, vrefpz_pa=0.0)
    code, figures, err = run(tmp_path)
    assert code == 0, err
    assert figures["vref_drop_signed_mv"] == pytest.approx(-8.0, rel=1e-4)
    assert figures["array_vref_drop_mv"] == pytest.approx(8.0, rel=1e-4)
    assert figures["array_vrefpz_drop_mv"] == pytest.approx(0.0, abs=1e-9)


def test_bench_failures(tmp_path, run):
    write_bench(tmp_path, vrefpz_pa=2.0)
    code, _, err = run(tmp_path)
    assert code == 1 and "outside the swept" in err

    write_bench(tmp_path)
    (tmp_path / "curve_vrefpz.txt").unlink()
    code, _, err = run(tmp_path)
    assert code == 1 and "missing" in err

    write_bench(tmp_path)
    write_values(tmp_path, vref_pa=0.5, out_mv=1465.0)
    code, _, err = run(tmp_path)
    assert code == 1 and "no value for vrefpz_pa" in err

    write_bench(tmp_path)
    text = (tmp_path / "shift_vref.txt").read_text().replace("shift", "other", 1)
    (tmp_path / "shift_vref.txt").write_text(text)
    code, _, err = run(tmp_path)
    assert code == 1 and "exactly one column shift" in err

    write_bench(tmp_path)
    text = (tmp_path / "curve_vref.txt").read_text().splitlines()
    text[5] = text[5][:12] + " x"
    (tmp_path / "curve_vref.txt").write_text("\n".join(text) + "\n")
    code, figures, err = run(tmp_path)
    assert code == 1 and not figures

    write_bench(tmp_path)
    (tmp_path / "run.log").write_text("Transient op started\n")
    code, _, err = run(tmp_path)
    assert code == 1 and "fell back" in err
    (tmp_path / "run.log").unlink()

    assert run(tmp_path, "extra")[0] == 2
