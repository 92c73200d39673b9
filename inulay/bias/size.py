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

from inulay.bias import measure, nabias, sim

LIMITS = nabias.limits()
# the middle of the nominal window
TARGET_NA = sum(LIMITS["iref_nominal"]) / 2
NO_VALUE_MS = 10.0

# where the signed-off runs put each row's worst case; the whole grid is left to signoff
LINE_CONDITIONS = [("ff", "wcs", 85), ("fs", "bcs", 85), ("tt", "typ", 85)]
SUPPLY_CONDITION = ("ff", "wcs", 85, 3.63)
# The start-up is judged at -20 C at every corner and at the four cap pairings outside the corners,
# where it is slowest, and at the hot, low-supply slow ramps, where the kick is weakest.
COLD_PAIRS = [("tt", "typ"), ("ss", "bcs"), ("ff", "wcs"), ("sf", "wcs"), ("fs", "bcs"),
              ("ss", "wcs"), ("fs", "wcs"), ("ff", "bcs"), ("sf", "bcs")]
STARTUP_CONDITIONS = [(corner, cap, -20, vdd) for corner, cap in COLD_PAIRS for vdd in (2.97, 3.3, 3.63)] + [
    ("ss", "bcs", 85, 2.97), ("fs", "bcs", 85, 2.97), ("ff", "wcs", 85, 3.63), ("tt", "typ", 27, 3.3),
]
# below the rows' 3 ms, so that the layout's parasitics leave margin
STARTUP_AIM_MS = 2.5


class StudyError(RuntimeError):
    pass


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
    except measure.MissingFigure as error:
        # the figures that have a value; figure() counts or names the others
        return error.figures
    except Exception as error:  # handed back so that the caller can name the run
        return {"error": str(error).splitlines()[0][:200]}


def figure(job, result, name, default=None):
    """One figure of a run. A run that failed raises and names its folder; so does a missing figure
    unless a default stands for it."""
    if "error" in result:
        raise StudyError(f"run {job[0]} ({job[1]}) failed: {result['error']}")
    if name in result:
        return result[name]
    if default is None:
        raise StudyError(f"run {job[0]} ({job[1]}) printed no {name}")
    return default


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
    lines = range(2, 2 + len(LINE_CONDITIONS))
    figures = {
        "iref_na": figure(jobs[0], results[0], "iref_na"),
        "slope_pa_per_k": figure(jobs[1], results[1], "slope_pa_per_k"),
        "line_pct": max(figure(jobs[index], results[index], "iref_change_pct") for index in lines),
        "idd_na": figure(jobs[-1], results[-1], "idd_na"),
    }
    study.records.append({"stage": "dc", "tag": tag, "stack": dict(size["stack"]), **figures})
    return figures


def m14_for_target(study, size, low, high):
    """Bisection on the M14 unit count for the current nearest TARGET_NA at tt, 27 C."""
    currents = {}

    def current(units):
        if units not in currents:
            trial = with_changes(size, **{"stack.m14_units": units})
            job = (study.folder(f"m14_{units}"), "dc", trial, {})
            currents[units] = figure(job, study.map([job])[0], "iref_na")
        return currents[units]

    while high - low > 1:
        middle = (low + high) // 2
        if current(middle) > TARGET_NA:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda units: abs(current(units) - TARGET_NA))


def startup_jobs(study, size, tag):
    return [(study.folder(f"{tag}_startup"), "startup", size,
             {"process": corner, "cap": cap, "temp": temp, "vdd": vdd})
            for corner, cap, temp, vdd in STARTUP_CONDITIONS]


def startup_times(jobs, results):
    """Both settling times of each run; a run that gave no value counts as NO_VALUE_MS."""
    times = []
    for job, result in zip(jobs, results, strict=True):
        for key in ("settle_fast_ms", "settle_slow_ms"):
            times.append(figure(job, result, key, NO_VALUE_MS))
    return times


def startup_worst(study, size, tag):
    jobs = startup_jobs(study, size, tag)
    times = startup_times(jobs, study.map(jobs))
    worst = max(times)
    study.records.append({"stage": "startup", "tag": tag, "startup": dict(size["startup"]),
                          "coupling": dict(size.get("coupling", {})), "worst_ms": worst, "times_ms": times})
    return worst


# C1 side, C2 side (under 15 um leaves C2 out), M16 units, M17 units, M20 units, M1 units
STARTUP_BOUNDS = [(20.0, 45.0), (10.0, 32.0), (1, 6), (2, 8), (1, 4), (1, 3)]


def startup_trial(size, vector):
    trial = copy.deepcopy(size)
    start = trial["startup"]
    start["c1_side"] = round(float(vector[0]), 1)
    trial.pop("coupling", None)
    if vector[1] >= 15:
        trial["coupling"] = {"c2_side": round(float(vector[1]), 1)}
    start["m16_units"] = int(round(vector[2]))
    start["m16_l"] = 10.0 if start["m16_units"] > 1 else 3.0
    start["m17_units"] = int(round(vector[3]))
    start["m20_units"] = int(round(vector[4]))
    start["m1_units"] = int(round(vector[5]))
    return trial


def refine_startup(study, size, generations, seed, population=3):
    """Differential evolution over the start-up and C2, a fixed number of generations.

    Every trial of a generation runs all its conditions in one batch, so the workers stay busy.
    """

    def batch(_, vectors):
        vectors = list(vectors)
        trials = [startup_trial(size, vector) for vector in vectors]
        jobs = []
        for trial in trials:
            jobs += startup_jobs(study, trial, "de")
        results = study.map(jobs)
        count = len(STARTUP_CONDITIONS)
        worsts = []
        for index, trial in enumerate(trials):
            part = slice(index * count, (index + 1) * count)
            times = startup_times(jobs[part], results[part])
            study.records.append({"stage": "startup", "tag": "de", "startup": dict(trial["startup"]),
                                  "coupling": dict(trial.get("coupling", {})), "worst_ms": max(times),
                                  "times_ms": times})
            worsts.append(max(times))
        return worsts

    result = optimize.differential_evolution(lambda vector: 0.0, STARTUP_BOUNDS,
                                             integrality=[False, False, True, True, True, True],
                                             popsize=population, maxiter=generations, seed=seed,
                                             polish=False, tol=0, updating="deferred", workers=batch)
    return startup_trial(size, result.x), float(result.fun)


def least_margin(figures, startup_ms, limits=None):
    """The smallest margin of slope, line, supply and start-up, each as a share of its limit or window."""
    limits = limits or LIMITS
    low, high = limits["ptat_slope"]
    slope = figures["slope_pa_per_k"]
    line = limits["line_reg"][1]
    supply = limits["supply_current"][1]
    startup = min(limits["startup_fast"][1], limits["startup_slow"][1])
    return min(min(high - slope, slope - low) / (high - low), (line - figures["line_pct"]) / line,
               (supply - figures["idd_na"]) / supply, (startup - startup_ms) / startup)


def write_sizing(size, path, note):
    lines = [f"# Sizing of the bias cell, read by make. Written by `make size` ({note}).", ""]
    lines.append(f"mr = {size['mr']}")
    for section in ("core", "mirror", "stack", "startup", "rearm", "coupling", "precharge"):
        if section not in size:
            continue
        lines += ["", f"[{section}]"]
        for key, value in size[section].items():
            lines.append(f"{key} = {value}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/size", help="folder for the study's runs")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--points", nargs="+", default=["4:125", "5:100", "6:83"],
                        help="mr:M15 units, each about 5,000 um of mr x L15")
    parser.add_argument("--generations", type=int, default=4, help="generations of the start-up search")
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--write", action="store_true", help="rewrite inulay/bias/sizing.toml")
    parser.add_argument("--startup-only", action="store_true",
                        help="only the start-up conditions of the sizing, one line each")
    parser.add_argument("--sizing", type=Path, default=nabias.SIZING,
                        help="the sizing to start from (default: the committed one)")
    arguments = parser.parse_args(argv)

    study = Study(arguments.runs, arguments.workers)
    size = nabias.sizing(arguments.sizing)
    nabias.circuit(size)

    if arguments.startup_only:
        jobs = startup_jobs(study, size, arguments.sizing.stem)
        results = study.map(jobs)
        times, failed = [], 0
        for job, result, (corner, cap, temp, vdd) in zip(jobs, results, STARTUP_CONDITIONS, strict=True):
            where = f"{corner} {cap} {temp:>4} C {vdd:.2f} V"
            if "error" in result:
                # an attempt's record keeps the other conditions; the run still exits non-zero
                print(f"{where}  failed in {job[0]}: {result['error']}", flush=True)
                failed += 1
                continue
            fast, slow = (figure(job, result, key, NO_VALUE_MS) for key in ("settle_fast_ms", "settle_slow_ms"))
            times += [fast, slow]
            print(f"{where}  fast {fast:5.2f} ms  slow {slow:5.2f} ms", flush=True)
        worst = max(times, default=NO_VALUE_MS)
        print(f"worst {worst:.2f} ms on {len(STARTUP_CONDITIONS) - failed} conditions (aim {STARTUP_AIM_MS} ms, "
              f"{NO_VALUE_MS:g} stands for no value)" + (f", {failed} failed" if failed else ""))
        return 1 if failed else 0

    # stage 1: mirror ratio and stacks
    candidates = []
    for point in arguments.points:
        mr, m15 = (int(part) for part in point.split(":"))
        trial = with_changes(size, **{"stack.m15_units": m15})
        trial["mr"] = mr
        guess = round(size["stack"]["m14_units"] * (m15 * mr / (size["stack"]["m15_units"] * size["mr"])) ** 0.5)
        m14 = m14_for_target(study, trial, max(2, guess - 12), guess + 12)
        trial = with_changes(trial, **{"stack.m14_units": m14})
        figures = dc_figures(study, trial, f"mr{mr}_m15_{m15}")
        worst = startup_worst(study, trial, f"mr{mr}_m15_{m15}")
        margin = least_margin(figures, worst)
        candidates.append((margin, point, trial, worst))
        print(f"mr {mr} m15 {m15} m14 {m14}: {json.dumps(figures)} start-up {worst:.2f} ms, "
              f"least margin {margin:.3f}", flush=True)
    margin, point, size, start_worst = max(candidates, key=lambda item: item[0])

    # stage 2: start-up and C2, from the chosen point's stage-1 start-up
    best, worst = refine_startup(study, size, arguments.generations, arguments.seed)
    if worst > start_worst:
        best, worst = size, start_worst
    print(f"start-up worst settling {start_worst:.2f} ms before the search, {worst:.2f} ms after "
          f"(aim {STARTUP_AIM_MS} ms, {'met' if worst <= STARTUP_AIM_MS else 'missed'})", flush=True)

    Path(arguments.runs).mkdir(parents=True, exist_ok=True)
    (Path(arguments.runs) / "records.json").write_text(json.dumps(study.records, indent=1) + "\n")
    print(f"{study.count} runs; records in {Path(arguments.runs) / 'records.json'}")
    if arguments.write:
        write_sizing(best, nabias.SIZING, f"mr:M15 {point}, start-up worst {worst:.2f} ms on its {len(STARTUP_CONDITIONS)} conditions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
