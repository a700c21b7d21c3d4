"""Sizing of the amplifier: a Latin hypercube sweep in ngspice, kriging surrogates, and a swarm over them.

    python3 -m bagwick.sizing sweep  [--jobs N] [--out build/sizing]
    python3 -m bagwick.sizing fit    [--out build/sizing]
    python3 -m bagwick.sizing check  [--jobs N] [--out build/sizing]
"""

import argparse
import json
import multiprocessing
import os
import shutil
import sys
import time
from pathlib import Path

import numpy as np
from scipy.stats import qmc

from . import kriging, measure, ngspice, pso, samples

DECK = ngspice.ROOT / "bench/sizing.sp"

# Ranges of the five sizing variables: deck parameter, unit scale, lower, upper (in the unit shown)
RANGES = {
    "w1": ("lna_w1", 1, 120.0, 320.0),       # um
    "w2": ("lna_w2", 1, 80.0, 240.0),        # um
    "lg": ("board_lg", 1e-9, 5.0, 10.0),     # nH
    "ls": ("macro_ls", 1e-9, 0.3, 1.3),      # nH, on top of the board's 0.2 nH
    "cex": ("lna_cex", 1e-15, 50.0, 400.0),  # fF
}
FIT_SAMPLES, HOLDOUT_SAMPLES = 200, 40
FIT_SEED, HOLDOUT_SEED, SWARM_SEED = 2440, 2441, 2442
SURROGATES = ("s21_db", "s11_db", "nf_db", "a3")

# Limits of the optimiser: the plan's, with margin for the corners
S21_BAND = (14.0, 14.6)
S11_MAX = -13.0
NF_MAX = 2.8
IIP3_CAP = 0.0


def lower_upper():
    return (np.array([RANGES[name][2] for name in samples.VARIABLES]),
            np.array([RANGES[name][3] for name in samples.VARIABLES]))


def hypercube(count, seed):
    lower, upper = lower_upper()
    return qmc.scale(qmc.LatinHypercube(d=len(lower), seed=seed).random(count), lower, upper)


def parameters(point):
    return [(RANGES[name][0], f"{value * RANGES[name][1]:.6g}") for name, value in zip(samples.VARIABLES, point)]


def simulate(folder, corner, point):
    """Figures of one point from one run of the sizing deck, or raises RuntimeError or InputError."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    params = parameters(point)
    folder.mkdir(parents=True)
    (folder / "sample.inc").write_text("".join(f".param {name}={value}\n" for name, value in params))
    ngspice.write_deck(folder, corner, ngspice.deck_body(DECK), params)
    ngspice.run(folder)
    figures = measure.sparam_figures(*measure.read_touchstone(folder / "sizing.s2p"))
    figures |= measure.noise_figures(measure.read_columns(folder / "noise.txt", 2))
    figures |= measure.tone_figures(measure.read_columns(folder / "tone.txt", 2))
    return figures


def _one(job):
    index, which, point, folder, corner = job
    record = {"index": index, "set": which} | dict(zip(samples.VARIABLES, (f"{value:.6g}" for value in point)))
    try:
        figures = simulate(folder, ngspice.CORNERS[corner], point)
        record |= {name: f"{figures[name]:.6g}" for name in samples.FIGURES} | {"status": "ok"}
    except (RuntimeError, measure.InputError) as error:
        record["status"] = f"failed: {str(error)[:200]}"
    return record


def sweep(out, jobs):
    started = time.time()
    points = [("fit", point) for point in hypercube(FIT_SAMPLES, FIT_SEED)]
    points += [("holdout", point) for point in hypercube(HOLDOUT_SAMPLES, HOLDOUT_SEED)]
    work = [(index, which, point, out / "runs" / f"{index:03d}", "tt") for index, (which, point) in enumerate(points)]
    with multiprocessing.Pool(jobs) as pool:
        records = pool.map(_one, work, chunksize=1)
    samples.write(out / "samples.csv", records)
    failed = [record for record in records if record["status"] != "ok"]
    summary = {"samples": len(records), "failed": len(failed), "seconds": round(time.time() - started),
               "jobs": jobs, "failures": [f"{record['index']}: {record['status']}" for record in failed]}
    (out / "sweep.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"sweep: {len(records)} samples, {len(failed)} failed, {summary['seconds']} s on {jobs} workers")
    for line in summary["failures"]:
        print(f"  failed sample {line}")
    return summary


def iip3_of(s21_db, a3):
    """IIP3 in dBm from the surrogates: the fundamental gain a1 is |S21|/2 for a source and load of 50 ohm."""
    a1 = 10 ** (np.asarray(s21_db) / 20) / 2
    with np.errstate(divide="ignore"):
        return 10 * np.log10(4 / 3 * np.abs(a1 / np.asarray(a3)) / (8 * measure.Z0) / 1e-3)


def fit(out):
    """Fits the surrogates, judges them on the held-out samples, runs the swarm and writes choice.json."""
    table = samples.read(out / "samples.csv")
    lower, upper = lower_upper()
    models, quality = {}, {}
    for name in SURROGATES:
        models[name] = kriging.Kriging(lower, upper).fit(table.points("fit"), table.figure("fit", name))
        rmse, worst = kriging.errors(models[name], table.points("holdout"), table.figure("holdout", name))
        quality[name] = {"rmse": rmse, "max_error": worst, "theta": models[name].theta.tolist()}
        print(f"surrogate {name}: held-out RMSE {rmse:.4g}, maximum error {worst:.4g} ({len(table.of('holdout'))} samples)")

    def predicted(points):
        return {name: models[name].predict(points) for name in SURROGATES}

    def objective(points):
        guess = predicted(points)
        return -np.minimum(iip3_of(guess["s21_db"], guess["a3"]), IIP3_CAP)

    constraints = [
        lambda points: S21_BAND[0] - models["s21_db"].predict(points),
        lambda points: models["s21_db"].predict(points) - S21_BAND[1],
        lambda points: models["s11_db"].predict(points) - S11_MAX,
        lambda points: models["nf_db"].predict(points) - NF_MAX,
    ]
    found = pso.minimise(objective, constraints, lower, upper, seed=SWARM_SEED)
    guess = {name: float(value[0]) for name, value in predicted(found.x[None, :]).items()}
    guess["iip3_dbm"] = float(iip3_of(guess["s21_db"], guess["a3"]))
    choice = {"point": dict(zip(samples.VARIABLES, map(float, found.x))), "feasible": found.feasible,
              "violation": found.violation, "predicted": guess, "surrogates": quality,
              "fit_samples": len(table.of("fit")), "holdout_samples": len(table.of("holdout")),
              "failed_samples": len(table.failed)}
    (out / "choice.json").write_text(json.dumps(choice, indent=1) + "\n")
    print("chosen point: " + ", ".join(f"{name} {value:.4g}" for name, value in choice["point"].items())
          + f" ({'feasible' if found.feasible else f'infeasible by {found.violation:.3g}'})")
    print("predicted: " + ", ".join(f"{name} {value:.4g}" for name, value in guess.items()))
    return choice


def check(out, jobs):
    """Simulates the chosen point again at every corner."""
    choice = json.loads((out / "choice.json").read_text())
    point = [choice["point"][name] for name in samples.VARIABLES]
    work = [(corner, "check", point, out / "check" / corner, corner) for corner in ngspice.CORNERS]
    with multiprocessing.Pool(min(jobs, len(work))) as pool:
        records = pool.map(_one, work)
    result = {record["index"]: record for record in records}
    (out / "check.json").write_text(json.dumps(result, indent=1) + "\n")
    for corner, record in result.items():
        if record["status"] == "ok":
            print(f"{corner}: " + ", ".join(f"{name} {record[name]}" for name in samples.FIGURES))
        else:
            print(f"{corner}: {record['status']}")
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bagwick.sizing")
    parser.add_argument("step", choices=("sweep", "fit", "check"))
    parser.add_argument("--out", type=Path, default=ngspice.ROOT / "build/sizing")
    parser.add_argument("--jobs", type=int, default=min(8, len(os.sched_getaffinity(0))))
    options = parser.parse_args(arguments)
    try:
        if options.step == "sweep":
            sweep(options.out, options.jobs)
        elif options.step == "fit":
            fit(options.out)
        else:
            check(options.out, options.jobs)
    except samples.SampleFileError as error:
        print(f"bagwick.sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
