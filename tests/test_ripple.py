# ------------------------------------------------------------------------------
# test_ripple.py : synthetic sweeps for telcharge.ripple
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from telcharge import ripple  # noqa: E402
from tests.waves import post_runner  # noqa: E402


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------
def sweep(start=1e3, stop=1e6, per_decade=40):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def band_pass(frequency, gain, centre, sign=1.0):
    """Second-order band-pass of peak |gain| at centre, Q = 1."""
    s = 1j * frequency / centre
    return sign * gain * s / (s * s + s + 1)


def write_sweep(folder, frequency, responses, ripple=1.0):
    """wrdata output of complex vectors: each name over its real and imaginary columns."""
    vectors = {"vdd": np.full(frequency.size, ripple, dtype=complex)}
    vectors.update({name: ripple * value for name, value in responses.items()})
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    rows = [frequency]
    for value in vectors.values():
        rows += [value.real, value.imag]
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    lines += [" " + " ".join(f"{x: .10e}" for x in row) for row in np.column_stack(rows)]
    (folder / "ripple.txt").write_text("\n".join(lines) + "\n")


def channel(frequency, out=0.05, out_centre=200e3, csa=0.01, pz=0.2):
    return {
        "out": band_pass(frequency, out, out_centre),
        "csa": band_pass(frequency, csa, 50e3, sign=-1.0),
        "pz": band_pass(frequency, pz, 300e3),
    }


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    return post_runner(ripple.main, tmp_path, monkeypatch, capsys)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_peak_and_spot(tmp_path, run):
    frequency = sweep()
    write_sweep(tmp_path, frequency, channel(frequency))
    code, figures, err = run()
    assert code == 0, err
    assert figures["out_vdd_vv"] == pytest.approx(0.05, rel=2e-3)
    assert figures["out_vdd_freq_khz"] == pytest.approx(200, rel=0.03)
    # |H| of the Q = 1 band-pass an octave below its centre: 0.5 / |1 - 0.25 + 0.5j|
    assert figures["out_vdd_100k_vv"] == pytest.approx(0.05 * 0.5 / abs(0.75 + 0.5j), rel=2e-3)
    assert figures["csa_vdd_vv"] == pytest.approx(0.01, rel=2e-3)
    assert figures["pz_vdd_vv"] == pytest.approx(0.2, rel=2e-3)


def test_divides_by_the_ripple(tmp_path, run):
    frequency = sweep()
    write_sweep(tmp_path, frequency, channel(frequency), ripple=2.0)
    code, figures, err = run()
    assert code == 0, err
    assert figures["out_vdd_vv"] == pytest.approx(0.05, rel=2e-3)


@pytest.mark.parametrize("heights", [(0.03, 0.08), (0.08, 0.03)])
def test_worst_of_two_peaks(tmp_path, run, heights):
    frequency = sweep()
    out = band_pass(frequency, heights[0], 5e3) + band_pass(frequency, heights[1], 400e3)
    responses = channel(frequency)
    responses["out"] = out
    write_sweep(tmp_path, frequency, responses)
    code, figures, err = run()
    assert code == 0, err
    assert figures["out_vdd_vv"] == pytest.approx(max(heights), rel=0.02)
    expected = 5.0 if heights[0] > heights[1] else 400.0
    assert figures["out_vdd_freq_khz"] == pytest.approx(expected, rel=0.05)


def test_band_edges_count(tmp_path, run):
    # rising response: the worst sits at 1 MHz, not beyond it
    frequency = sweep(100.0, 1e7)
    responses = channel(frequency)
    responses["out"] = 0.01 * frequency / 1e6 + 0j
    write_sweep(tmp_path, frequency, responses)
    code, figures, err = run()
    assert code == 0, err
    assert figures["out_vdd_vv"] == pytest.approx(0.01, rel=1e-3)
    assert figures["out_vdd_freq_khz"] == pytest.approx(1000, rel=1e-3)


# ------------------------------------------------------------------------------
# Refused input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("start, stop", [(2e3, 1e6), (1e3, 5e5), (1e4, 1e5)])
def test_short_band_fails(tmp_path, run, start, stop):
    frequency = sweep(start, stop)
    write_sweep(tmp_path, frequency, channel(frequency))
    code, figures, err = run()
    assert code == 1
    assert "does not cover" in err
    assert not figures


def test_sparse_sweep_fails(tmp_path, run):
    frequency = sweep(per_decade=10)
    write_sweep(tmp_path, frequency, channel(frequency))
    code, _, err = run()
    assert code == 1
    assert "points" in err


def test_missing_file_fails(tmp_path, run):
    code, figures, err = run()
    assert code == 1
    assert "missing" in err
    assert not figures


def test_missing_signal_fails(tmp_path, run):
    frequency = sweep()
    responses = channel(frequency)
    del responses["pz"]
    write_sweep(tmp_path, frequency, responses)
    code, _, err = run()
    assert code == 1
    assert "pz" in err


def test_no_ripple_fails(tmp_path, run):
    frequency = sweep()
    write_sweep(tmp_path, frequency, channel(frequency), ripple=0.0)
    code, _, err = run()
    assert code == 1
    assert "no ac source" in err


@pytest.mark.parametrize("damage", ["garble", "truncate", "nan"])
def test_garbled_file_fails(tmp_path, run, damage):
    frequency = sweep()
    write_sweep(tmp_path, frequency, channel(frequency))
    path = tmp_path / "ripple.txt"
    lines = path.read_text().splitlines()
    if damage == "garble":
        lines[20] = lines[20].replace("e", "x", 3)
    elif damage == "truncate":
        lines[20] = " ".join(lines[20].split()[:-2])
    else:
        fields = lines[20].split()
        fields[1] = "nan"
        lines[20] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, figures, err = run()
    assert code == 1
    assert err
    assert not figures


def test_arguments_refused(tmp_path, run):
    code, _, err = run("extra")
    assert code == 2
    assert "usage" in err


# ------------------------------------------------------------------------------
# Plot of the three codes
# ------------------------------------------------------------------------------
def plot_main():
    sys.path.insert(0, str(ROOT / "tools"))
    import plot_ripple
    return plot_ripple.main


def write_code(folder, name, out, centre):
    code_folder = folder / name
    code_folder.mkdir()
    frequency = sweep()
    write_sweep(code_folder, frequency, channel(frequency, out=out, out_centre=centre))
    return code_folder / "ripple.txt"


def test_plot_peaks_of_each_code(tmp_path, capsys):
    fast = write_code(tmp_path, "fast", 0.16, 800e3)
    slow = write_code(tmp_path, "slow", 0.04, 50e3)
    png = tmp_path / "ripple.png"
    assert plot_main()([str(png), f"1 us={fast}", f"6 us={slow}"]) == 0
    printed = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert [words[:2] for words in printed] == [["1", "us:"], ["6", "us:"]]
    assert float(printed[0][2]) == pytest.approx(0.16, rel=3e-3)
    assert float(printed[0][5]) == pytest.approx(800, rel=0.03)
    assert float(printed[1][2]) == pytest.approx(0.04, rel=3e-3)
    assert float(printed[1][5]) == pytest.approx(50, rel=0.03)
    assert png.stat().st_size > 1000


def test_plot_refuses_a_missing_sweep_or_label(tmp_path, capsys):
    fast = write_code(tmp_path, "fast", 0.16, 800e3)
    png = tmp_path / "ripple.png"
    assert plot_main()([str(png), f"1 us={fast}", f"6 us={tmp_path / 'none.txt'}"]) == 1
    assert plot_main()([str(png), str(fast)]) == 1
    assert plot_main()([str(png)]) == 2
    assert not png.exists()
