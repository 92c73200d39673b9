"""Restart by the DC re-arm after a collapse, over a longer window than the collapse bench's 5 s."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from inulay.bias import measure
from inulay.bias import nabias, sim

BENCH_WINDOW = "tran 100u 5 0 1m"
STEPS = 20000


def deck(stop_s, gmin=None):
    """The collapse bench over stop_s; gmin, when given, overrides the simulator's for a probe of what
    the restart owes to it."""
    body = (sim.ROOT / "benches" / "collapse.sp").read_text()
    if body.count(BENCH_WINDOW) != 1:
        raise RuntimeError(f"benches/collapse.sp no longer runs '{BENCH_WINDOW}'")
    if gmin is not None:
        # the header's options come first, so a later line wins
        title, _, rest = body.partition("\n")
        body = f"{title}\n.options gmin={gmin:g}\n{rest}"
    # the step may grow with the window, as arm creeps for seconds; at 1/5000 of 300 s the restart at
    # ss, bcs, -20 C stopped ngspice ('timestep too small' on xpm.a6)
    return body.replace(BENCH_WINDOW, f"tran 100u {stop_s:g} 0 {stop_s / STEPS:g}")


def arm_rate(times, arm, event=measure.COLLAPSE_TIME, low=0.05, high=0.25):
    """Slope of v(arm) in V/s between two levels after the event, where the leakage charges it
    alone. None when arm never reaches both levels."""
    times = np.asarray(times, dtype=float)
    arm = np.asarray(arm, dtype=float)
    after = times >= event
    times, arm = times[after], arm[after]
    crossings = []
    for level in (low, high):
        above = np.nonzero(arm >= level)[0]
        if above.size == 0:
            return None
        crossings.append(times[above[0]])
    if crossings[1] <= crossings[0]:
        raise measure.MeasureError(f"v(arm) reaches {high} V no later than {low} V")
    return (high - low) / (crossings[1] - crossings[0])


def run(job):
    folder, corner, cap, temp, vdd, stop_s, size, gmin = job
    folder = Path(folder)
    conditions = {"process": corner, "cap": cap, "temp": temp, "vdd": vdd}
    try:
        sim.run_deck(folder, deck(stop_s, gmin), size, **conditions)
    except RuntimeError as error:
        stopped = [line for line in str(error).splitlines() if "Timestep too small" in line]
        return ("failed: " + (stopped[0].strip() if stopped else f"see {folder}/run.log")), None, None
    try:
        restart = measure.run("collapse", folder, temperature=temp)["restart_s"]
    except measure.MissingFigure:
        restart = None
    wave = measure.read_table(folder / "collapse.txt")
    times, arm = measure.column(wave, "time"), measure.column(wave, "v(x1.arm)")
    peak = float(arm[times >= measure.COLLAPSE_TIME].max())
    return restart, arm_rate(times, arm), peak


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--stop", type=float, default=100.0, help="end of the window (s)")
    parser.add_argument("--at", nargs="+", default=["ss:wcs:-20", "ss:bcs:-20", "ss:bcs:27", "fs:bcs:-20",
                                                    "tt:typ:-20", "ff:wcs:85"],
                        help="corner:cap:temp")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--gmin", type=float, help="override the simulator's gmin (S), for a probe")
    arguments = parser.parse_args(argv)

    size = nabias.sizing()
    points = [(corner, cap, int(temp)) for corner, cap, temp in (item.split(":") for item in arguments.at)]
    jobs = [(arguments.folder / f"{corner}_{cap}_{temp}", corner, cap, temp, arguments.vdd, arguments.stop, size,
             arguments.gmin)
            for corner, cap, temp in points]
    with ProcessPoolExecutor(arguments.workers) as pool:
        results = list(pool.map(run, jobs))
    print(f"{'corner':<8}{'cap':<5}{'temp':>5} {'restart (s)':>12} {'arm slope (V/s)':>16} {'arm peak (V)':>13}")
    failed = 0
    for (corner, cap, temp), (restart, rate, peak) in zip(points, results, strict=True):
        if isinstance(restart, str):
            print(f"{corner:<8}{cap:<5}{temp:>5} {restart}")
            failed += 1
            continue
        shown = f"{restart:12.3g}" if restart is not None else f"{'> ' + format(arguments.stop, 'g'):>12}"
        slope = f"{rate:16.3g}" if rate is not None else f"{'-':>16}"
        print(f"{corner:<8}{cap:<5}{temp:>5} {shown} {slope} {peak:13.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
