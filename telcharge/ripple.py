# ------------------------------------------------------------------------------
# ripple.py : supply rejection of the channel
# ------------------------------------------------------------------------------
import sys

import numpy as np

from telcharge.measure import MeasureError, command_line, read_sweep

BAND = (1e3, 1e6)
POINTS_PER_DECADE = 20
SPOT = 100e3
SIGNALS = ("out", "csa", "pz")


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
def read_responses(path):
    """Frequency and each signal's complex response to the ripple, divided by
    the ripple on vdd itself."""
    frequency, vectors = read_sweep(path, ("vdd", *SIGNALS))
    ripple = vectors.pop("vdd")
    if np.any(np.abs(ripple) < 1e-6):
        raise MeasureError(f"{path}: no ac source on vdd")
    return frequency, {name: vector / ripple for name, vector in vectors.items()}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def band_of(frequency, low=BAND[0], high=BAND[1]):
    """Indices of the sweep inside the band, which the sweep must cover at the
    stated density, because a sparse sweep can step over a peak."""
    margin = 1e-6
    if frequency[0] > low * (1 + margin) or frequency[-1] < high * (1 - margin):
        raise MeasureError(
            f"sweep {frequency[0]:.4g}..{frequency[-1]:.4g} Hz does not cover {low:.4g}..{high:.4g} Hz")
    inside = np.flatnonzero((frequency >= low * (1 - margin)) & (frequency <= high * (1 + margin)))
    needed = int(POINTS_PER_DECADE * np.log10(high / low))
    if inside.size < needed:
        raise MeasureError(f"only {inside.size} points from {low:.4g} to {high:.4g} Hz, at least {needed} needed")
    return inside


def worst(frequency, response, inside):
    magnitude = np.abs(response[inside])
    j = int(np.argmax(magnitude))
    return float(magnitude[j]), float(frequency[inside][j])


def spot(frequency, response, at):
    """|response| at one frequency, interpolated in log frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), np.abs(response)))


def bench_ripple(folder):
    frequency, responses = read_responses(folder / "ripple.txt")
    inside = band_of(frequency)
    out, out_frequency = worst(frequency, responses["out"], inside)
    return {
        "out_vdd_vv": out,
        "out_vdd_freq_khz": out_frequency * 1e-3,
        "out_vdd_100k_vv": spot(frequency, responses["out"], SPOT),
        "csa_vdd_vv": worst(frequency, responses["csa"], inside)[0],
        "pz_vdd_vv": worst(frequency, responses["pz"], inside)[0],
    }


def main(argv=None):
    return command_line("ripple", {"ripple": bench_ripple}, argv)


if __name__ == "__main__":
    sys.exit(main())
