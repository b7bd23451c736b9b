# ------------------------------------------------------------------------------
# test_model.py : known-answer tests for the ENC model
# ------------------------------------------------------------------------------
import itertools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from telcharge import model  # noqa: E402
from telcharge.measure import MeasureError  # noqa: E402

CF = 50e-15
FREQUENCY = np.logspace(0, 8, 161)


# ------------------------------------------------------------------------------
# CR-RC^n responses
# ------------------------------------------------------------------------------
def crrc(n, tau0, f=FREQUENCY):
    """Charge response of an integrator, one CR and n RC stages of tau0."""
    s = 2j * math.pi * f
    return tau0 / (CF * (1 + s * tau0) ** (n + 1))


def beta(a, b):
    return math.gamma(a) * math.gamma(b) / math.gamma(a + b)


def crrc_factors(n):
    """Series, 1/f and parallel shape factors of CR-RC^n against its peaking
    time n tau0, from the integrals of x^k / (1 + x^2)^(n+1)."""
    peak_squared = (n**n * math.exp(-n) / math.factorial(n)) ** 2
    series = n * beta(1.5, n - 0.5) / 2 / (2 * math.pi) / peak_squared
    flicker = 1 / (2 * n) / peak_squared
    parallel = beta(0.5, n + 0.5) / 2 / (2 * math.pi) / n / peak_squared
    return series, flicker, parallel


def test_crrc_closed_form():
    # CR-RC: e^2/8 for series and parallel noise, e^2/2 for 1/f
    series, flicker, parallel = crrc_factors(1)
    assert series == pytest.approx(math.e**2 / 8)
    assert parallel == pytest.approx(math.e**2 / 8)
    assert flicker == pytest.approx(math.e**2 / 2)


@pytest.mark.parametrize("n, tau0", [(1, 2e-6), (4, 0.5e-6), (4, 1.5e-6)])
def test_shape_factors_of_crrc(n, tau0):
    shape = model.shape_factors(FREQUENCY, crrc(n, tau0))
    series, flicker, parallel = crrc_factors(n)
    assert shape.tau_us == pytest.approx(n * tau0 * 1e6, rel=2e-3)
    assert shape.peak_v_per_e == pytest.approx(
        model.ELECTRON / CF * n**n * math.exp(-n) / math.factorial(n), rel=2e-3)
    assert shape.series == pytest.approx(series, rel=0.01)
    assert shape.flicker == pytest.approx(flicker, rel=0.01)
    assert shape.parallel == pytest.approx(parallel, rel=0.01)


def test_inverted_response_has_the_same_factors():
    upright = model.shape_factors(FREQUENCY, crrc(4, 0.5e-6))
    inverted = model.shape_factors(FREQUENCY, -crrc(4, 0.5e-6))
    assert model.asdict(inverted) == pytest.approx(model.asdict(upright), rel=1e-9)


def test_impulse_response_of_crrc4():
    t, h = model.impulse_response(FREQUENCY, crrc(4, 0.5e-6))
    x = t / 0.5e-6
    exact = x**4 * np.exp(-x) / 24 / CF
    window = t < 20e-6
    assert np.max(np.abs(h[window] - exact[window])) < 2e-3 * np.max(exact)


@pytest.mark.parametrize("f, z", [
    (FREQUENCY[::-1], crrc(4, 0.5e-6)[::-1]),
    (FREQUENCY[:5], crrc(4, 0.5e-6)[:5]),
    (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, crrc(4, 0.5e-6))),
])
def test_bad_response_fails(f, z):
    with pytest.raises(model.ModelError):
        model.shape_factors(f, z)


def test_response_that_peaks_too_late_fails():
    # CR-RC4 of 20 us peaks at 80 us, past the search window
    with pytest.raises(model.ModelError):
        model.shape_factors(FREQUENCY, crrc(4, 20e-6))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
SHAPES = {code: model.shape_factors(FREQUENCY, crrc(4, tau0))
          for code, tau0 in (("1us", 0.25e-6), ("2us", 0.5e-6), ("5us", 1.25e-6), ("6us", 1.5e-6))}
KNOWN = model.Coefficients(ad=550.0, af=35.0, ail=25.0)


def synthetic_table(coefficients=KNOWN, c0=0.7):
    return [(SHAPES[code], cdet + c0, il, model.enc_model(coefficients, SHAPES[code], cdet + c0, il))
            for code, cdet, il in itertools.product(SHAPES, (1.5, 10), (1, 1000))]


def test_fit_recovers_known_coefficients():
    found = model.fit(synthetic_table())
    assert found.ad == pytest.approx(KNOWN.ad, rel=1e-6)
    assert found.af == pytest.approx(KNOWN.af, rel=1e-6)
    assert found.ail == pytest.approx(KNOWN.ail, rel=1e-6)


def test_fit_of_a_table_with_one_percent_scatter():
    rng = np.random.default_rng(3)
    table = [(shape, ctot, il, enc * (1 + 0.01 * rng.standard_normal()))
             for shape, ctot, il, enc in synthetic_table()]
    found = model.fit(table)
    assert found.ad == pytest.approx(KNOWN.ad, rel=0.1)
    assert found.ail == pytest.approx(KNOWN.ail, rel=0.1)


def test_fit_holds_coefficients_non_negative():
    table = synthetic_table(model.Coefficients(ad=550.0, af=0.0, ail=25.0))
    table = [(shape, ctot, il, enc * (0.97 if shape is SHAPES["6us"] else 1.0)) for shape, ctot, il, enc in table]
    found = model.fit(table)
    assert min(found.ad, found.af, found.ail) >= 0


def test_fit_with_too_few_points_fails():
    with pytest.raises(model.ModelError):
        model.fit(synthetic_table()[:2])


def test_physical_units_of_the_coefficients():
    # ad in e^2 us / pF^2 is en^2 / (q 1e18)^2 with en in nV/rtHz, and 2 x 2qI is ail = 4 / (q 1e18)
    coefficients = model.Coefficients(ad=(2.6 / (model.ELECTRON * 1e18)) ** 2, af=1.0,
                                      ail=4 / (model.ELECTRON * 1e18))
    assert model.series_density_nv(coefficients) == pytest.approx(2.6)
    assert model.parallel_in_2qi(coefficients) == pytest.approx(2.0)


# ------------------------------------------------------------------------------
# Errors, input capacitance, optimum
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("pairs", [[(110.0, 100.0), (88.0, 100.0)], [(88.0, 100.0), (110.0, 100.0)]])
def test_worst_error_either_order_and_sign(pairs):
    assert model.worst_error_pct(pairs) == pytest.approx(12.0)


def test_worst_error_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.worst_error_pct([])


def test_input_capacitance_from_pair_noise():
    cdet = [0.0, 1.5, 10.0]
    noise = [(2e-6 * (c + 0.7)) ** 2 for c in cdet]
    assert model.input_capacitance(cdet, noise) == pytest.approx(0.7)


@pytest.mark.parametrize("cdet, noise", [([0.0, 10.0], [4e-12, 1e-12]), ([3.0, 3.0], [1e-12, 1e-12])])
def test_input_capacitance_bad_data_fails(cdet, noise):
    with pytest.raises(model.ModelError):
        model.input_capacitance(cdet, noise)


def test_optimum_with_equal_shapes():
    # with one shape for every code: tau_opt = Ctot sqrt(ad Fv / (ail il Fi))
    shape = SHAPES["2us"]
    shapes = {code: shape for code in SHAPES}
    ctot, il = 3.7, 50.0
    expected = ctot * math.sqrt(KNOWN.ad * shape.series / (KNOWN.ail * il * shape.parallel))
    assert model.optimum_tau(KNOWN, shapes, ctot, il) == pytest.approx(expected, rel=0.01)
    assert model.optimum_tau(KNOWN, shapes, ctot, 4 * il) == pytest.approx(expected / 2, rel=0.01)


def test_optimum_leakage_puts_the_optimum_at_the_code():
    shape = SHAPES["2us"]
    shapes = {code: shape for code in SHAPES}
    il = model.optimum_leakage(KNOWN, shape, 3.7)
    assert model.optimum_tau(KNOWN, shapes, 3.7, il) == pytest.approx(shape.tau_us, rel=0.01)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
AC_HEADER = " frequency v(out) v(out) v(inj) v(inj) v(in) v(in)"


def write_ac(path, header=AC_HEADER, rows=None):
    if rows is None:
        z = crrc(4, 0.5e-6)
        rows = [f"{f:.10e} {v.real:.10e} {v.imag:.10e} 1 0 0 0" for f, v in zip(FREQUENCY, z)]
    path.write_text("\n".join([header, *rows]) + "\n")


def test_read_ac(tmp_path):
    write_ac(tmp_path / "ac.txt")
    f, out, inj, vin = model.read_ac(tmp_path / "ac.txt")
    assert np.allclose(f, FREQUENCY)
    assert np.allclose(out, crrc(4, 0.5e-6), rtol=1e-9)
    assert np.all(inj == 1) and np.all(vin == 0)


@pytest.mark.parametrize("header, row", [
    (" frequency v(inj) v(inj) v(out) v(out) v(in) v(in)", None),
    (" frequency v(out) v(out) v(inj) v(inj)", None),
    (AC_HEADER, "1.0e+03 2.0e-01 x 1 0 0 0"),
    (AC_HEADER, "1.0e+03 2.0e-01 0 1 0 0"),
])
def test_bad_ac_table_fails(tmp_path, header, row):
    rows = None if row is None else [row] * 20
    write_ac(tmp_path / "ac.txt", header, rows)
    with pytest.raises(MeasureError):
        model.read_ac(tmp_path / "ac.txt")


def test_missing_ac_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_ac(tmp_path / "ac.txt")


def test_deck_sets_each_code_pins():
    points = [model.Point(code, 3, 50) for code in ("1us", "2us", "5us", "6us")]
    text = model.deck(points, "header.spice", "cells.spice", "/root", "model bench: test")
    blocks = text.split("* point ")[1:]
    pins = [(block.split("tp1v=")[1][0], block.split("tp0v=")[1][0]) for block in blocks]
    assert pins == [("0", "1"), ("0", "0"), ("1", "1"), ("1", "0")]
    assert text.count("noise v(out) vinj") == 4


def test_deck_share_numbers_from_first_and_leaves_cinj_to_the_first_share():
    points = [model.Point(code, 3, 50) for code in ("1us", "2us")]
    text = model.deck(points, "header.spice", "cells.spice", "/root", "model bench: test", first=5, cinj=False)
    assert "noise_5.txt" in text and "ac_6.txt" in text and "noise_0.txt" not in text
    assert "cinj.txt" not in text
    assert "cinj.txt" in model.deck(points, "header.spice", "cells.spice", "/root", "model bench: test")
