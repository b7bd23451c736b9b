# ------------------------------------------------------------------------------
# model.py : ENC model of the channel, fitted to transistor .noise
# ------------------------------------------------------------------------------
"""ENC^2 = Ctot^2 (ad Fv/tau + af Ff) + ail il Fi tau

Fv, Ff and Fi are the series, 1/f and parallel shape factors of one peaking
code, taken from the simulated response of the channel from input current to
output, with tau its peaking time. ad, af and ail are fitted once per corner
across every code. Ctot is the detector plus the input's own capacitance.
Units: ENC in electrons, Ctot in pF, tau in us, il in pA.
"""
import itertools
import json
import math
import os
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from telcharge.measure import (ELECTRON, MODE_CODES, MeasureError, core_netlist, drawn_core_groups, need,
                               noise_shares, read_noise_summary, read_values, report)

# tp1, tp0 of each peaking code
CODES = {label: (int(pins[0]), int(pins[1])) for pins, label in sorted(MODE_CODES.items(), key=lambda item: item[1])}
REFERENCE_CODE = "2us"

# frequency grid of the impulse response
STEP_HZ = 500.0
POINTS_FFT = 2**20
PEAK_SEARCH_S = 40e-6

MICRO = 1e-6


class ModelError(MeasureError):
    pass


# ------------------------------------------------------------------------------
# Shaper response
# ------------------------------------------------------------------------------
@dataclass
class Shape:
    tau_us: float
    peak_v_per_e: float
    series: float
    flicker: float
    parallel: float


def _integral(f, y):
    return float(np.sum(np.diff(f) * (y[1:] + y[:-1]) / 2))


def impulse_response(f, z):
    """h(t) of a causal response given as z(f) on a rising grid, by an inverse
    FFT of z interpolated in log f (magnitude and unwrapped phase)."""
    if len(f) < 10 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("response: the frequency grid must rise from above 0 Hz with 10 points or more")
    if not np.all(np.isfinite(z)) or np.any(z == 0):
        raise ModelError("response: z must be finite and non-zero")
    grid = np.arange(int(f[-1] / STEP_HZ) + 1) * STEP_HZ
    if len(grid) > POINTS_FFT // 2:
        raise ModelError(f"response: {f[-1]:g} Hz is beyond the FFT grid")
    log_grid = np.log(np.maximum(grid, f[0]))
    magnitude = np.interp(log_grid, np.log(f), np.log(np.abs(z)))
    phase = np.interp(log_grid, np.log(f), np.unwrap(np.angle(z)))
    spectrum = np.zeros(POINTS_FFT, complex)
    spectrum[:len(grid)] = np.exp(magnitude + 1j * phase)
    spectrum[0] = spectrum[0].real / 2
    h = 2 * STEP_HZ * POINTS_FFT * np.real(np.fft.ifft(spectrum))
    t = np.arange(POINTS_FFT) / (POINTS_FFT * STEP_HZ)
    return t, h


def pulse_peak(t, h):
    """Time and height of the largest excursion of h, refined by a parabola."""
    search = t < PEAK_SEARCH_S
    index = int(np.argmax(np.abs(h[search])))
    if index == 0 or index >= np.count_nonzero(search) - 1:
        raise ModelError("response: the pulse peaks at the edge of the search window")
    y0, y1, y2 = np.abs(h[index - 1:index + 2])
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    step = t[1] - t[0]
    return t[index] + shift * step, y1 - 0.25 * (y0 - y2) * shift


def shape_factors(f, z):
    """Peaking time and shape factors of a charge response z (V/A)."""
    t, h = impulse_response(f, z)
    tau, height = pulse_peak(t, h)
    if tau <= 0 or height <= 0:
        raise ModelError("response: no positive peak")
    omega_squared = (2 * math.pi * f) ** 2
    power = np.abs(z) ** 2 / height**2
    return Shape(tau_us=tau / MICRO,
                 peak_v_per_e=height * ELECTRON,
                 series=tau * _integral(f, omega_squared * power),
                 flicker=_integral(f, omega_squared * power / f),
                 parallel=_integral(f, power) / tau)


def charge_response(f, out, inj, vin, cinj):
    """Output per unit of current through the injection capacitor."""
    return out / (2j * math.pi * f * cinj * (inj - vin))


# ------------------------------------------------------------------------------
# ENC model
# ------------------------------------------------------------------------------
@dataclass
class Coefficients:
    ad: float
    af: float
    ail: float


def regressors(shape, ctot_pf, il_pa):
    return np.array([ctot_pf**2 * shape.series / shape.tau_us,
                     ctot_pf**2 * shape.flicker,
                     il_pa * shape.parallel * shape.tau_us])


def enc_model(coefficients, shape, ctot_pf, il_pa):
    terms = regressors(shape, ctot_pf, il_pa)
    return math.sqrt(float(terms @ [coefficients.ad, coefficients.af, coefficients.ail]))


def fit(rows):
    """One set of non-negative ad, af, ail from rows of (shape, ctot_pf, il_pa,
    enc_e), least squares in relative ENC^2 over every subset of free
    coefficients."""
    if len(rows) < 3:
        raise ModelError(f"fit: {len(rows)} points cannot set three coefficients")
    x = np.array([regressors(shape, ctot, il) / enc**2 for shape, ctot, il, enc in rows])
    best = None
    for size in (3, 2, 1):
        for free in itertools.combinations(range(3), size):
            solution, *_ = np.linalg.lstsq(x[:, free], np.ones(len(rows)), rcond=None)
            if np.any(solution < 0):
                continue
            coefficients = np.zeros(3)
            coefficients[list(free)] = solution
            residual = float(np.sum((x @ coefficients - 1) ** 2))
            if best is None or residual < best[0]:
                best = (residual, coefficients)
    if best is None:
        raise ModelError("fit: no non-negative solution")
    return Coefficients(*map(float, best[1]))


def worst_error_pct(pairs):
    """Largest |model / transistor - 1| in %, over (model, transistor) pairs."""
    if not pairs:
        raise ModelError("no points to compare")
    return max(abs(100 * (model / transistor - 1)) for model, transistor in pairs)


def input_capacitance(cdet_pf, pair_noise):
    """The input's own capacitance (pF), from the input pair's output noise,
    which grows as Cdet + C0."""
    cdet_pf, root = np.asarray(cdet_pf, float), np.sqrt(np.asarray(pair_noise, float))
    if len(set(cdet_pf)) < 2:
        raise ModelError("input capacitance: needs two detector capacitances or more")
    slope, intercept = np.polyfit(cdet_pf, root, 1)
    if slope <= 0 or intercept <= 0:
        raise ModelError("input capacitance: pair noise does not rise with the detector")
    return float(intercept / slope)


def interpolated_shape(shapes, tau_us):
    """Shape factors at tau, linear in log tau between codes and held at the ends."""
    ordered = sorted(shapes.values(), key=lambda shape: shape.tau_us)
    taus = np.log([shape.tau_us for shape in ordered])
    at = math.log(tau_us)
    factors = {name: float(np.interp(at, taus, [getattr(shape, name) for shape in ordered]))
               for name in ("series", "flicker", "parallel")}
    return Shape(tau_us=tau_us, peak_v_per_e=math.nan, **factors)


def optimum_tau(coefficients, shapes, ctot_pf, il_pa):
    """Peaking time of lowest model ENC, searched from 0.1 to 100 us."""
    taus = np.logspace(-1, 2, 601)
    encs = [enc_model(coefficients, interpolated_shape(shapes, tau), ctot_pf, il_pa) for tau in taus]
    return float(taus[int(np.argmin(encs))])


def optimum_leakage(coefficients, shape, ctot_pf):
    """Leakage (pA) at which a code's own peaking time is the optimum, with
    its shape factors held."""
    if coefficients.ail <= 0:
        raise ModelError("optimum: the fit holds no parallel noise")
    return ctot_pf**2 * coefficients.ad * shape.series / (coefficients.ail * shape.parallel * shape.tau_us**2)


# physical units of the coefficients
def series_density_nv(coefficients):
    return math.sqrt(coefficients.ad) * ELECTRON * 1e18


def flicker_density_nv(coefficients):
    return math.sqrt(coefficients.af) * ELECTRON * 1e21


def parallel_in_2qi(coefficients):
    return coefficients.ail * ELECTRON * 1e18 / 2


# ------------------------------------------------------------------------------
# Transistor .noise points
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    code: str
    cdet_pf: float
    il_pa: float
    parts: bool = False


def deck(points, header, netlist, root, title, first=0, cinj=True):
    """ngspice deck that runs .noise and .ac at each point, numbered from first,
    and Cinj's value if asked."""
    lines = [title,
             f'.include "{header}"',
             f'.include "{netlist}"',
             ".param il=50p tp1v=0 tp0v=0",
             f'.include "{root}/benches/fixture.inc"',
             f'.include "{root}/build/nodeset.inc"',
             "Vinj   src  0    dc 0 ac 1",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames"]
    for index, point in enumerate(points, first):
        tp1, tp0 = CODES[point.code]
        lines += ["",
                  f"* point {index}: {point.code}, {point.cdet_pf:g} pF, {point.il_pa:g} pA",
                  f"alterparam il={point.il_pa:g}p",
                  f"alterparam tp1v={tp1}",
                  f"alterparam tp0v={tp0}",
                  "reset",
                  f"alter cdet = {point.cdet_pf:g}p",
                  "noise v(out) vinj dec 20 1 100meg 1",
                  f"print onoise_total > noise_{index}.txt"]
        if point.parts:
            lines.append(f"print all > parts_{index}.txt")
        lines += ["ac dec 20 1 100meg",
                  f"wrdata ac_{index}.txt v(out) v(inj) v(in)",
                  "destroy all"]
    if cinj:
        lines += ["",
                  "* Cinj alone",
                  "alter @vinj[acmag] = 0",
                  "alter @vcref[acmag] = 1",
                  "ac lin 1 10k 10k",
                  "let cinj = mag(i(vcref))/(2*pi*real(frequency))",
                  "print cinj > cinj.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# A singular matrix during gmin stepping is only a warning; a failed operating
# point ends in a transient one, which is refused.
FAILED_RUN = ("error", "aborted", "timestep too small", "transient op started")


# The points run in up to this many ngspice processes at once, one thread each,
# which cuts the bench's time on a corner by about that factor.
PROCESSES = 3


def simulate(points, folder, name):
    """Run the points in up to PROCESSES ngspice processes in folder, each a
    contiguous share of the points; a failed run raises."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    root = Path.cwd()
    count = min(PROCESSES, len(points))
    bounds = [round(len(points) * share / count) for share in range(count + 1)]
    runs = []
    for share in range(count):
        part = f"{name}_{share}" if count > 1 else name
        first, stop = bounds[share], bounds[share + 1]
        (folder / f"{part}.sp").write_text(deck(points[first:stop], header, netlist, root, f"model bench: {part}",
                                                first, cinj=share == 0))
        log = open(folder / f"{part}.log", "w")
        runs.append((part, log, subprocess.Popen(["ngspice", "-b", f"{part}.sp"], cwd=folder, stdout=log,
                                                 stderr=subprocess.STDOUT)))
    failures = []
    for part, log, process in runs:
        code = process.wait()
        log.close()
        text = (folder / f"{part}.log").read_text(errors="replace")
        failed = [line.strip() for line in text.splitlines() if any(word in line.lower() for word in FAILED_RUN)]
        if code != 0 or failed:
            failures.append(f"{part}.log: ngspice failed: {failed[0] if failed else f'exit code {code}'}")
    if failures:
        raise ModelError("; ".join(failures))


def read_ac(path):
    """Frequency and the complex out, inj and in of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if names != ["frequency", "v(out)", "v(out)", "v(inj)", "v(inj)", "v(in)", "v(in)"]:
        raise ModelError(f"{path}: columns {names} are not frequency, out, inj and in as real and imaginary")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ModelError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != 7 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: not a table of seven numbers a row")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4], data[:, 5] + 1j * data[:, 6]


@dataclass
class Result:
    point: Point
    shape: Shape
    enc_e: float
    pair_v2: float = math.nan


def read_point(folder, index, point, cinj, drawn):
    noise = need(read_values(folder / f"noise_{index}.txt"), "onoise_total", f"noise_{index}.txt")
    if noise <= 0:
        raise ModelError(f"noise_{index}.txt: onoise_total = {noise:g} is not a noise")
    shape = shape_factors(*_response(folder / f"ac_{index}.txt", cinj))
    result = Result(point, shape, noise / shape.peak_v_per_e)
    if point.parts:
        total, devices = read_noise_summary(folder / f"parts_{index}.txt")
        result.pair_v2 = noise_shares(devices, total, drawn)["pair"] ** 2
    return result


def _response(path, cinj):
    f, out, inj, vin = read_ac(path)
    return f, charge_response(f, out, inj, vin, cinj)


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------
# The fit never sees the nominal detector (3 pF). The shaper's response at
# 3 pF and 1 pA gives each code's shape factors, and the pair's noise at
# 2 us and 1 pA over the detector range gives the input's own capacitance.
FIT_DETECTOR_PF = (1.5, 10)
FIT_LEAKAGE_PA = (1, 1000)
NOMINAL_PF = 3
CHECK_LEAKAGE_PA = (1, 50)
CAPACITANCE_PF = (0, 1.5, 10)
CAPACITANCE_LEAKAGE_PA = 1
OPTIMUM_CODES = ("1us", "2us", "5us")


def grid_points():
    points = {}
    for code in CODES:
        for cdet, il in itertools.product(FIT_DETECTOR_PF, FIT_LEAKAGE_PA):
            points[(code, cdet, il)] = "fit"
        for il in CHECK_LEAKAGE_PA:
            points[(code, NOMINAL_PF, il)] = "check"
    for cdet in CAPACITANCE_PF:
        points.setdefault((REFERENCE_CODE, cdet, CAPACITANCE_LEAKAGE_PA), "capacitance")
    return [(Point(code, cdet, il, parts=(code == REFERENCE_CODE and il == CAPACITANCE_LEAKAGE_PA
                                          and cdet in CAPACITANCE_PF)), role)
            for (code, cdet, il), role in points.items()]


def run_points(points, folder, name, drawn):
    simulate(points, folder, name)
    cinj = need(read_values(folder / "cinj.txt"), "cinj", "cinj.txt")
    if not 1e-15 < cinj < 1e-12:
        raise ModelError(f"cinj.txt: Cinj of {cinj:g} F is not the injection capacitor")
    return [read_point(folder, index, point, cinj, drawn) for index, point in enumerate(points)]


@dataclass
class CornerModel:
    coefficients: Coefficients
    input_pf: float
    shapes: dict

    def enc(self, code, cdet_pf, il_pa):
        return enc_model(self.coefficients, self.shapes[code], cdet_pf + self.input_pf, il_pa)

    def predicted(self, result):
        return self.enc(result.point.code, result.point.cdet_pf, result.point.il_pa)


def fitted_model(folder, drawn):
    """The grid's transistor points, their roles, and the model fitted to them."""
    grid = grid_points()
    results = run_points([point for point, _ in grid], folder, "grid", drawn)
    roles = [role for _, role in grid]

    capacitance = [result for result in results if result.point.parts]
    c0 = input_capacitance([result.point.cdet_pf for result in capacitance],
                           [result.pair_v2 for result in capacitance])
    shapes = {result.point.code: result.shape for result in results
              if result.point.cdet_pf == NOMINAL_PF and result.point.il_pa == CAPACITANCE_LEAKAGE_PA}
    coefficients = fit([(shapes[result.point.code], result.point.cdet_pf + c0, result.point.il_pa, result.enc_e)
                        for result, role in zip(results, roles) if role == "fit"])
    return CornerModel(coefficients, c0, shapes), results, roles


def point_records(corner, results, role):
    return [{**asdict(result.point), "role": role, "enc_e": result.enc_e, "model_e": corner.predicted(result)}
            for result in results]


def corner_run(folder, drawn):
    """The fitted model, its figures, and a record of every point."""
    corner, results, roles = fitted_model(folder, drawn)

    # optimum: the leakage at which the 2 us code is best, checked on the transistors
    ctot = NOMINAL_PF + corner.input_pf
    il_optimum = optimum_leakage(corner.coefficients, corner.shapes[REFERENCE_CODE], ctot)
    optimum = run_points([Point(code, NOMINAL_PF, round(il_optimum, 1)) for code in OPTIMUM_CODES],
                         folder, "optimum", drawn)
    best_code = min(optimum, key=lambda result: result.enc_e).point.code

    checks = [result for result, role in zip(results, roles) if role == "check"] + optimum
    fits = [result for result, role in zip(results, roles) if role == "fit"]
    nominal = next(result for result in results if result.point == Point(REFERENCE_CODE, NOMINAL_PF, 50))
    figures = {
        "enc_error_pct": worst_error_pct([(corner.predicted(result), result.enc_e) for result in checks]),
        "fit_error_pct": worst_error_pct([(corner.predicted(result), result.enc_e) for result in fits]),
        "enc_noise_e": nominal.enc_e,
        "enc_model_e": corner.predicted(nominal),
        "input_pf": corner.input_pf,
        "ctot_pf": ctot,
        "series_nv": series_density_nv(corner.coefficients),
        "flicker_nv": flicker_density_nv(corner.coefficients),
        "parallel_2qi": parallel_in_2qi(corner.coefficients),
        "optimum_50pa_us": optimum_tau(corner.coefficients, corner.shapes, ctot, 50),
        "optimum_leakage_pa": il_optimum,
        "optimum_code_ok": float(best_code == REFERENCE_CODE),
    }
    for code, shape in corner.shapes.items():
        figures[f"tau_{code}_us"] = shape.tau_us
    record = {
        "coefficients": asdict(corner.coefficients),
        "input_pf": corner.input_pf,
        "shapes": {code: asdict(shape) for code, shape in corner.shapes.items()},
        "points": [point for role in ("fit", "check", "capacitance")
                   for point in point_records(corner, [r for r, o in zip(results, roles) if o == role], role)]
                  + point_records(corner, optimum, "optimum"),
        "figures": figures,
    }
    return corner, figures, record


def bench_model(folder):
    _, figures, record = corner_run(folder, drawn_core_groups(core_netlist(folder)))
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


# ------------------------------------------------------------------------------
# Long record: ENC against capacitance, optimum against leakage
# ------------------------------------------------------------------------------
RECORD_DETECTOR_PF = (0, 1, 2, 5, 7, 10)
RECORD_LEAKAGE_PA = (10, 100, 1000, 3000, 10000)
RECORD_LEAST_HEIGHT = 0.5
RECORD_CAPACITANCE_PF = np.arange(0, 10.01, 0.25)
RECORD_LEAKAGE_CURVE_PA = np.logspace(0, 4, 41)


def bench_record(folder):
    drawn = drawn_core_groups(core_netlist(folder))
    corner, figures, record = corner_run(folder, drawn)
    points = ([Point(REFERENCE_CODE, cdet, 50) for cdet in RECORD_DETECTOR_PF]
              + [Point(code, NOMINAL_PF, il) for il in RECORD_LEAKAGE_PA for code in CODES])
    # One run a point, so a point whose operating point fails is recorded as
    # failed. So is one whose pulse has lost half its height, where the channel
    # has left its working range and its ENC means nothing.
    extra, failed = [], []
    for index, point in enumerate(points, first):
        try:
            result, = run_points([point], folder, f"record_{index}", drawn)
        except MeasureError as error:
            failed.append({**asdict(point), "role": "record", "failed": str(error)})
            continue
        height = result.shape.peak_v_per_e / corner.shapes[point.code].peak_v_per_e
        if height < RECORD_LEAST_HEIGHT:
            failed.append({**asdict(point), "role": "record",
                           "failed": f"pulse at {100 * height:.2g} % of its height at 1 pA, out of range"})
        else:
            extra.append(result)
    ctot = NOMINAL_PF + corner.input_pf
    record["points"] += point_records(corner, extra, "record") + failed
    record["curves"] = {
        "capacitance_pf": RECORD_CAPACITANCE_PF.tolist(),
        "enc_2us_50pa_e": [corner.enc(REFERENCE_CODE, cdet, 50) for cdet in RECORD_CAPACITANCE_PF],
        "leakage_pa": RECORD_LEAKAGE_CURVE_PA.tolist(),
        "optimum_us": [optimum_tau(corner.coefficients, corner.shapes, ctot, il) for il in RECORD_LEAKAGE_CURVE_PA],
        **{f"enc_{code}_e": [corner.enc(code, NOMINAL_PF, il) for il in RECORD_LEAKAGE_CURVE_PA] for code in CODES},
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    benches = {"bench": bench_model, "record": bench_record}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m telcharge.model {bench,record}", file=sys.stderr)
        return 2
    return report("model", argv[0], benches[argv[0]])


if __name__ == "__main__":
    sys.exit(main())
