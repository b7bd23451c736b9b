#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_record.py : ENC model record at tt, with its curves
# ------------------------------------------------------------------------------
"""Runs the model bench with its record points at tt through signoff, then
writes doc/model.md, doc/enc_capacitance.png and doc/optimum_peaking.png."""
import datetime
import json
import pathlib
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import variants  # noqa: E402

ROOT = variants.ROOT
WORK = ROOT / "build" / "model_record"
CONFIG = """include = "signoff/telcharge.toml"

[[bench]]
name = "model_record"
command = "python3 -m telcharge.model record"
cell = ["bias", "filter", "core", "shaper", "buffer"]
"""
CODE_COLOURS = {"1us": "tab:blue", "2us": "tab:orange", "5us": "tab:green", "6us": "tab:red"}


def run():
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "model_record.toml").write_text(CONFIG)
    command = ["signoff", "sim", "build/model_record/model_record.toml", "model_record", "--corner", "tt",
               "--out", "build/model_record/run"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (WORK / "signoff.log").write_text(result.stdout + result.stderr)
    record = WORK / "run" / "spec" / "model_record" / "tt" / "model.json"
    if result.returncode != 0 or not record.is_file():
        raise SystemExit(f"model_record: the run failed; see {WORK / 'signoff.log'}")
    return json.loads(record.read_text())


def plot_capacitance(record, path):
    curves = record["curves"]
    points = [point for point in record["points"]
              if point["code"] == "2us" and point["il_pa"] == 50 and "failed" not in point]
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.plot(curves["capacitance_pf"], curves["enc_2us_50pa_e"], label="model")
    axis.plot([point["cdet_pf"] for point in points], [point["enc_e"] for point in points], "o",
              label="transistor .noise")
    axis.set_xlabel("detector capacitance (pF)")
    axis.set_ylabel("ENC (e- rms)")
    axis.set_title("2 us code, 50 pA, tt")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_optimum(record, path):
    curves = record["curves"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for code, colour in CODE_COLOURS.items():
        top.plot(curves["leakage_pa"], curves[f"enc_{code}_e"], color=colour, label=f"{code} model")
        points = sorted((point for point in record["points"]
                         if point["code"] == code and point["cdet_pf"] == 3 and "failed" not in point),
                        key=lambda point: point["il_pa"])
        top.plot([point["il_pa"] for point in points], [point["enc_e"] for point in points], "o", color=colour)
    top.set_xscale("log")
    top.set_yscale("log")
    top.set_ylabel("ENC at 3 pF (e- rms)")
    top.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=8, ncol=2)
    bottom.plot(curves["leakage_pa"], curves["optimum_us"])
    bottom.set_xscale("log")
    bottom.set_yscale("log")
    bottom.set_xlabel("leakage (pA)")
    bottom.set_ylabel("optimum peaking (us)")
    bottom.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def best_codes(record):
    """The code of lowest transistor ENC at 3 pF for each leakage that every code ran at."""
    by_leakage = {}
    for point in record["points"]:
        if point["cdet_pf"] == 3 and "failed" not in point:
            by_leakage.setdefault(point["il_pa"], {})[point["code"]] = point["enc_e"]
    return {il: min(encs, key=encs.get) for il, encs in sorted(by_leakage.items()) if len(encs) == 4}


def row(point):
    start = f"| {point['code']} | {point['cdet_pf']:g} | {point['il_pa']:g} |"
    if "failed" in point:
        return f"{start} failed | | {point['failed']} |"
    error = 100 * (point["model_e"] / point["enc_e"] - 1)
    return f"{start} {point['enc_e']:.1f} | {point['model_e']:.1f} | {error:+.1f} |"


def write_page(record, label):
    coefficients = record["coefficients"]
    figures = record["figures"]
    rows = sorted((point for point in record["points"] if point["role"] in ("check", "optimum", "record")),
                  key=lambda point: (point["code"], point["cdet_pf"], point["il_pa"]))
    table = "\n".join(row(point) for point in rows)
    shapes = "\n".join(f"| {code} | {shape['tau_us']:.3f} | {shape['series']:.3f} | {shape['flicker']:.3f} | "
                       f"{shape['parallel']:.3f} |" for code, shape in sorted(record["shapes"].items()))
    optimum = record["curves"]["optimum_us"]
    leakage = record["curves"]["leakage_pa"]
    optimum_rows = "\n".join(f"| {leakage[index]:g} | {optimum[index]:.2f} |" for index in range(0, len(leakage), 10))
    best = ", ".join(f"{il:g} pA: {code}" for il, code in best_codes(record).items())
    text = f"""# ENC model record

This page is written by `make model-record` (tools/model_record.py), which runs
`python3 -m telcharge.model record` as a command bench through signoff at tt on
the extracted core, commit {label}, {datetime.date.today().isoformat()}. The
model is ENC^2 = Ctot^2 (ad Fv/tau + af Ff) + ail il Fi tau, with the shape
factors of each code taken from the channel's simulated response at 3 pF and
1 pA, and one set of coefficients fitted over every code at 1.5 and 10 pF and
1 pA and 1 nA.

## Coefficients at tt

The fitted coefficients are given below with their physical reading.

| coefficient | fitted | physical |
|---|---|---|
| ad | {coefficients['ad']:.1f} e-^2 us/pF^2 | white series noise {figures['series_nv']:.2f} nV/rtHz |
| af | {coefficients['af']:.2f} e-^2/pF^2 | 1/f series noise {figures['flicker_nv']:.0f} nV/rtHz at 1 Hz |
| ail | {coefficients['ail']:.2f} e-^2/(pA us) | parallel noise {figures['parallel_2qi']:.2f} x 2qI |
| C0 | {record['input_pf']:.3f} pF | the input's own capacitance, from the input pair's noise at 0, 1.5 and 10 pF |

The shape factors of each code, against its peaking time from the injection, are:

| code | tau (us) | Fv | Ff | Fi |
|---|---|---|---|---|
{shapes}

## Model against transistor .noise

Every point below lies outside the fit. The model's worst error at the check
points is {figures['enc_error_pct']:.2f} % (model_agreement, at most 10 %), and
its worst error over the fit points is {figures['fit_error_pct']:.1f} %.

| code | Cdet (pF) | il (pA) | .noise (e-) | model (e-) | error (%) |
|---|---|---|---|---|---|
{table}

A point that failed is listed with its reason. One whose pulse lost more
than half its height lies outside the channel's working range, so its ENC
is left out.

The model leaves out the noise of the pole-zero stage, the shaper and the
buffer, which does not grow with Ctot. It reads low without a detector (0 pF)
for that reason, most in the long codes at low leakage.

![ENC against detector capacitance](enc_capacitance.png)

## Optimum peaking time

The model's optimum peaking time at 3 pF falls with leakage as below. At the
leakage where the model puts the optimum at the 2 us code
({figures['optimum_leakage_pa']:.0f} pA), .noise in the 1, 2 and 5 us codes gives
the lowest ENC in the {'2 us code' if figures['optimum_code_ok'] else 'a code other than 2 us'}.
The code of lowest transistor ENC at each recorded leakage is {best}.

| leakage (pA) | optimum (us) |
|---|---|
{optimum_rows}

![ENC against leakage in each code, and the optimum peaking time](optimum_peaking.png)
"""
    (ROOT / "doc" / "model.md").write_text(text)


def main():
    label = variants.commit_label()
    record = run()
    plot_capacitance(record, ROOT / "doc" / "enc_capacitance.png")
    plot_optimum(record, ROOT / "doc" / "optimum_peaking.png")
    write_page(record, label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
