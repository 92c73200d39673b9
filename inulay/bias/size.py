"""The sizing study behind `make size`: stacks for current and slope, then the start-up, against our benches.

It runs outside CI and rewrites inulay/bias/sizing.toml, which `make` only reads.
"""

import argparse
import copy
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

from inulay.bias import nabias, sim

TARGET_NA = 3.5
NO_VALUE_MS = 10.0

# where the signed-off runs put each row's worst case; the whole grid is left to signoff
LINE_CONDITIONS = [("ff", "wcs", 85), ("fs", "bcs", 85), ("tt", "typ", 85)]
SUPPLY_CONDITION = ("ff", "wcs", 85, 3.63)
STARTUP_CONDITIONS = [
    ("sf", "wcs", -20, 3.63), ("ss", "bcs", 85, 2.97), ("tt", "typ", 27, 3.3),
    ("ff", "wcs", -20, 2.97), ("fs", "bcs", 85, 2.97), ("ss", "bcs", -20, 2.97),
]


class Study:
    """Bench runs in numbered folders under one root, a few ngspice processes at a time."""

    def __init__(self, root, workers):
        self.root = Path(root)
        self.workers = workers
        self.count = 0
        self.records = []

    def folder(self, tag):
        self.count += 1
        return self.root / f"{self.count:04d}_{tag}"

    def map(self, jobs):
        with ProcessPoolExecutor(self.workers) as pool:
            return list(pool.map(_run, jobs))


def _run(job):
    folder, bench, size, conditions = job
    try:
        return sim.run_bench(folder, bench, size, **conditions)
    except Exception as error:  # a failed run is a figure with no value, recorded as such
        return {"error": str(error).splitlines()[0][:200]}


def with_changes(size, **changes):
    size = copy.deepcopy(size)
    for key, value in changes.items():
        section, name = key.split(".")
        size[section][name] = value
    return size


def dc_figures(study, size, tag):
    """Current and slope at tt, worst line regulation and supply current at their known worst corners."""
    jobs = [(study.folder(f"{tag}_dc"), "dc", size, {}), (study.folder(f"{tag}_tempco"), "tempco", size, {})]
    jobs += [(study.folder(f"{tag}_line"), "line", size, {"process": corner, "cap": cap, "temp": temp})
             for corner, cap, temp in LINE_CONDITIONS]
    corner, cap, temp, vdd = SUPPLY_CONDITION
    jobs.append((study.folder(f"{tag}_supply"), "supply", size,
                 {"process": corner, "cap": cap, "temp": temp, "vdd": vdd}))
    results = study.map(jobs)
    figures = {
        "iref_na": results[0].get("iref_na"),
        "slope_pa_per_k": results[1].get("slope_pa_per_k"),
        "line_pct": max((r.get("iref_change_pct", np.inf) for r in results[2:2 + len(LINE_CONDITIONS)])),
        "idd_na": results[-1].get("idd_na"),
    }
    study.records.append({"stage": "dc", "tag": tag, "stack": dict(size["stack"]), **figures})
    return figures


def m14_for_target(study, size, low, high):
    """Bisection on the M14 unit count for the current nearest TARGET_NA at tt, 27 C."""
    currents = {}

    def current(units):
        if units not in currents:
            trial = with_changes(size, **{"stack.m14_units": units})
            result = study.map([(study.folder(f"m14_{units}"), "dc", trial, {})])[0]
            currents[units] = result.get("iref_na", np.nan)
        return currents[units]

    while high - low > 1:
        middle = (low + high) // 2
        if current(middle) > TARGET_NA:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda units: abs(current(units) - TARGET_NA))


def startup_worst(study, size, tag):
    jobs = [(study.folder(f"{tag}_startup"), "startup", size,
             {"process": corner, "cap": cap, "temp": temp, "vdd": vdd})
            for corner, cap, temp, vdd in STARTUP_CONDITIONS]
    results = study.map(jobs)
    times = []
    for result in results:
        for key in ("settle_fast_ms", "settle_slow_ms"):
            times.append(result.get(key, NO_VALUE_MS))
    worst = max(times)
    study.records.append({"stage": "startup", "tag": tag, "startup": dict(size["startup"]),
                          "worst_ms": worst, "times_ms": times})
    return worst


def refine_startup(study, size, evaluations, seed):
    """Differential evolution over C1, the M16 stack and the M17 width, held to a count of evaluations."""
    bounds = [(15.0, 45.0), (1, 6), (1, 8)]

    def trial(vector):
        return with_changes(size, **{"startup.c1_side": round(float(vector[0]), 1),
                                     "startup.m16_units": int(round(vector[1])),
                                     "startup.m16_l": 10.0 if round(vector[1]) > 1 else size["startup"]["m16_l"],
                                     "startup.m17_units": int(round(vector[2]))})

    def objective(vector):
        return startup_worst(study, trial(vector), "de")

    population = 4
    generations = max(1, evaluations // (population * len(bounds)) - 1)
    result = optimize.differential_evolution(objective, bounds, integrality=[False, True, True],
                                             popsize=population, maxiter=generations, seed=seed,
                                             polish=False, tol=0, updating="immediate")
    return trial(result.x), float(result.fun)


def write_sizing(size, path, note):
    lines = [f"# Sizing of the bias cell, read by make. Written by `make size` ({note}).", ""]
    lines.append(f"mr = {size['mr']}")
    for section in ("core", "mirror", "stack", "startup"):
        lines += ["", f"[{section}]"]
        for key, value in size[section].items():
            lines.append(f"{key} = {value}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/size", help="folder for the study's runs")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--m15", type=int, nargs="+", default=[100, 125, 150])
    parser.add_argument("--evaluations", type=int, default=24, help="start-up evaluations of the search")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--write", action="store_true", help="rewrite inulay/bias/sizing.toml")
    arguments = parser.parse_args(argv)

    study = Study(arguments.runs, arguments.workers)
    size = nabias.sizing()

    # stage 1: stacks
    candidates = []
    for m15 in arguments.m15:
        trial = with_changes(size, **{"stack.m15_units": m15})
        guess = round(size["stack"]["m14_units"] * (m15 / size["stack"]["m15_units"]) ** 0.5)
        m14 = m14_for_target(study, trial, max(2, guess - 12), guess + 12)
        trial = with_changes(trial, **{"stack.m14_units": m14})
        figures = dc_figures(study, trial, f"m15_{m15}")
        margin = min(13.0 - figures["slope_pa_per_k"], figures["slope_pa_per_k"] - 7.0) / 6.0
        margin = min(margin, (1.0 - figures["line_pct"]) / 1.0, (40.0 - figures["idd_na"]) / 40.0)
        candidates.append((margin, m15, trial, figures))
        print(f"m15 {m15} m14 {m14}: {json.dumps(figures)} least margin {margin:.3f}", flush=True)
    margin, m15, size, figures = max(candidates, key=lambda item: item[0])

    # stage 2: start-up
    start_worst = startup_worst(study, size, "start")
    best, worst = refine_startup(study, size, arguments.evaluations, arguments.seed)
    if worst > start_worst:
        best, worst = size, start_worst
    print(f"start-up worst settling {start_worst:.2f} ms before the search, {worst:.2f} ms after", flush=True)

    Path(arguments.runs).mkdir(parents=True, exist_ok=True)
    (Path(arguments.runs) / "records.json").write_text(json.dumps(study.records, indent=1) + "\n")
    print(f"{study.count} runs; records in {Path(arguments.runs) / 'records.json'}")
    if arguments.write:
        write_sizing(best, nabias.SIZING, f"m15 {m15}, start-up worst {worst:.2f} ms on its six conditions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
