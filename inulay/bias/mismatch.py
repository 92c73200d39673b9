"""Mismatch of the output current over fixed seeds, against the matched gate area and the cell's size."""

import argparse
import copy
import math
import multiprocessing
import re
import shutil
import sys
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from inulay import kit as kitmodule
from inulay import netlist
from inulay.bias import cells, measure, nabias, sim
from inulay.devices import Library, new_layout
from inulay.netlist import Mos, SizeError

WORKERS = 3
LIMITS = nabias.limits()
LIMIT = LIMITS["mismatch"][1]
SIDE_LIMIT_UM = min(LIMITS["width"][1], LIMITS["height"][1])


def spread(values):
    """Mean, sample standard deviation and their ratio."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ValueError("a spread needs two or more values")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a spread needs finite values")
    mean = math.fsum(values) / len(values)
    if mean == 0:
        raise ValueError("sigma/mean is undefined for a mean of zero")
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, sigma / abs(mean)


def _resampled(values, draws, generator):
    values = [float(value) for value in values]
    spread(values)
    data = np.array(values)
    picks = data[generator.integers(0, data.size, size=(draws, data.size))]
    return picks.std(axis=1, ddof=1) / np.abs(picks.mean(axis=1))


def _bounds(ratios, confidence):
    if not 0 < confidence < 1:
        raise ValueError(f"confidence {confidence!r} must lie between 0 and 1")
    tail = (1 - confidence) / 2
    low, high = np.quantile(ratios, [tail, 1 - tail])
    return float(low), float(high)


def interval(values, confidence=0.95, draws=10000, seed=1):
    """Bootstrap percentile interval of sigma/mean. The resampling is fixed by seed, so a figure
    can be printed again, and it is a score of the samples, not a gate."""
    return _bounds(_resampled(values, draws, np.random.default_rng(seed)), confidence)


def ratio_interval(first, second, confidence=0.95, draws=10000, seed=1):
    """Bootstrap percentile interval of the sigma/mean of first over that of second, two independent sets."""
    generator = np.random.default_rng(seed)
    return _bounds(_resampled(first, draws, generator) / _resampled(second, draws, generator), confidence)


def _seed_list(seeds):
    seeds = list(range(1, seeds + 1)) if isinstance(seeds, int) else [int(seed) for seed in seeds]
    if len(set(seeds)) != len(seeds):
        raise ValueError("every seed must be given once, since each has its own run folder")
    return seeds


def _run_seed(folder, size, seed=None, netlist=None):
    # A folder left from an earlier run could hand its table to a run that wrote none.
    shutil.rmtree(folder, ignore_errors=True)
    return sim.run_bench(folder, "dc", size, netlist=netlist, process="tt", temp=27, seed=seed)["iref_na"]


def sigma_over_mean(size, seeds, folder, workers=WORKERS, netlist=None):
    """The dc bench at tt and 27 C for each seed (1..seeds, or the seeds given), in folder/seed_N.
    netlist is a file of nabias to run in place of the schematic of size."""
    seeds = _seed_list(seeds)
    folder = Path(folder)
    values = {}

    # Forked workers keep whatever the caller patched into the modules, which the tests rely on.
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        futures = {pool.submit(_run_seed, folder / f"seed_{seed}", size, seed, netlist): seed for seed in seeds}
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        for future in done:
            if future.exception() is not None:
                pool.shutdown(cancel_futures=True)
                raise RuntimeError(f"seed {futures[future]} failed: {future.exception()}") from future.exception()
        for future, seed in futures.items():
            values[seed] = float(future.result())

    mean, sigma, ratio = spread(values.values())
    return {"mean": mean, "sigma": sigma, "sigma_over_mean": ratio, "values": dict(sorted(values.items()))}


def units_apart(circuit):
    """A copy of circuit whose kit MOS of several units are written one instance a unit (M2_1, M2_2, ...),
    as the extracted netlist holds them, in place of one instance with m."""
    circuit = copy.deepcopy(circuit)
    for cell in [circuit] + circuit.cells():
        devices = []
        for device in cell.devices:
            if not isinstance(device, Mos) or device.units == 1:
                devices.append(device)
                continue
            for index in range(1, device.units + 1):
                devices.append(Mos(f"{device.name}_{index}", device.kind, device.d, device.g, device.s, device.b,
                                   device.w, device.l))
        names = [device.name for device in devices]
        if len(set(names)) != len(names):
            raise ValueError(f"{cell.name}: writing units apart gives two devices of one name")
        cell.devices = devices
    return circuit


def units_apart_netlist(size, path):
    """The schematic of size with its units written apart, into path, for sigma_over_mean(netlist=path)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.spice(units_apart(nabias.circuit(size))))
    return path


# hand estimate

KINDS = ("nmos", "pmos")
TERMS = ("delvto", "factuo", "dw", "dl")


def kit_mismatch(path=None):
    """Sigma of the kit's mismatch terms for one hv MOS instance, {kind: {term: value}}. delvto (V) and
    factuo (relative) are for 1 um2 of gate and fall with sqrt(m W L); dw and dl (um) are drawn once per
    instance whatever its m."""
    path = Path(path or kitmodule.load().ngspice_models / "sg13g2_moshv_mismatch.lib")
    text = path.read_text()
    found = {kind: {} for kind in KINDS}
    pattern = re.compile(r"^\s*\.param\s+sg13g2_hv_(nmos|pmos)_(\w+)_mm\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
    for kind, term, value in pattern.findall(text):
        kind, term = kind.lower(), term.lower()
        if term not in TERMS:
            continue
        if term in found[kind]:
            raise ValueError(f"{path.name} gives {kind} {term} twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{path.name}: {kind} {term} = {value!r} is not a number") from None
        if not math.isfinite(number) or number < 0:
            raise ValueError(f"{path.name}: {kind} {term} = {value!r} is not a sigma")
        # the kit gives dw and dl in m
        found[kind][term] = number * 1e6 if term in ("dw", "dl") else number
    for kind in KINDS:
        for term in TERMS:
            if term not in found[kind]:
                raise ValueError(f"{path.name} gives no {kind} {term}")
    return found


@dataclass(frozen=True)
class Matched:
    """One device of the cell for the hand estimate. per_volt is the relative change of Iref for a
    threshold shift of 1 V on every unit, per_beta that for a relative change of 1 in every unit's
    current factor. instances is 1 for units written as one instance with m, units when written apart."""
    name: str
    kind: str
    w: float
    l: float
    units: int
    instances: int
    per_volt: float
    per_beta: float

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"{self.name}: kind {self.kind!r} is neither nmos nor pmos")
        for what in ("w", "l", "per_volt", "per_beta"):
            value = getattr(self, what)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{self.name}: {what} = {value!r} is not a finite number")
        if self.w <= 0 or self.l <= 0:
            raise ValueError(f"{self.name}: W and L must be positive")
        if isinstance(self.units, bool) or not isinstance(self.units, int) or self.units < 1:
            raise ValueError(f"{self.name}: units = {self.units!r} is not a whole number of 1 or more")
        if self.instances not in (1, self.units):
            raise ValueError(f"{self.name}: {self.instances} instances for {self.units} units; "
                             f"they are one instance with m or one instance a unit")


def hand_parts(devices, kit):
    """Pelgrom's estimate of sigma/mean of Iref from each device, and in all (key "all")."""
    parts = {}
    for device in devices:
        if device.name in parts:
            raise ValueError(f"{device.name} is given twice")
        terms = kit[device.kind]
        area = device.units * device.w * device.l
        threshold = terms["delvto"] / math.sqrt(area)
        factor = math.hypot(terms["factuo"] / math.sqrt(area),
                            terms["dw"] / device.w / math.sqrt(device.instances),
                            terms["dl"] / device.l / math.sqrt(device.instances))
        parts[device.name] = math.hypot(device.per_volt * threshold, device.per_beta * factor)
    if not parts:
        raise ValueError("the hand estimate needs at least one device")
    parts["all"] = math.hypot(*parts.values())
    return parts


def _group(transistor):
    # n.x1.xnc.xm3_2.nsg13_hv_nmos belongs to M3, n.x1.xm14_17.nsg13_hv_nmos to M14
    instance = transistor.name.split(".")[-2]
    return re.sub(r"_\d+$", "", instance[1:]).upper()


def _shifted_iref(folder, size, text, devices, parameter, value):
    body = (sim.ROOT / "benches" / "dc.sp").read_text()
    lines = "".join(f"alter @{device.name}[{parameter}] = {value!r}\n" for device in devices)
    marker = "alterparam held = 1\nreset\n"
    if marker not in body:
        raise ValueError("the dc bench no longer resets before its .dc, so a shift has no place")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells_path = folder / "cells.spice"
    cells_path.write_text(text)
    run = folder / "run"
    sim.run_deck(run, body.replace(marker, marker + lines), size, cells_path, process="tt", temp=27)
    # the hold makes the alters again after its reset, so the shifted point is held on the shifted cell
    return measure.run("dc", run, temperature=27)["iref_na"]


SHIFT_V = 2e-4
SHIFT_BETA = 5e-3


def sensitivities(size, folder, workers=WORKERS):
    """per_volt and per_beta of every MOS group of the cell, from the dc bench at tt, 27 C without
    mismatch, as central differences of delvto by +-SHIFT_V and factuo by +-SHIFT_BETA on every unit."""
    text = netlist.spice(nabias.circuit(size))
    groups = {}
    for transistor in measure.transistors(text, "nabias", "x1"):
        groups.setdefault(_group(transistor), []).append(transistor)

    folder = Path(folder)
    jobs = {"nominal": (None, None, None)}
    for name, devices in groups.items():
        for sign in (1, -1):
            jobs[(name, "delvto", sign)] = (devices, "delvto", sign * SHIFT_V)
            jobs[(name, "factuo", sign)] = (devices, "factuo", 1 + sign * SHIFT_BETA)
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        futures = {}
        for index, (key, (devices, parameter, value)) in enumerate(jobs.items()):
            futures[key] = pool.submit(_shifted_iref, folder / f"shift_{index}", size, text, devices or [],
                                       parameter or "delvto", 0.0 if value is None else value)
        values = {key: future.result() for key, future in futures.items()}

    nominal = values["nominal"]
    found = {}
    for name in groups:
        per_volt = (values[(name, "delvto", 1)] - values[(name, "delvto", -1)]) / (2 * SHIFT_V * nominal)
        per_beta = (values[(name, "factuo", 1)] - values[(name, "factuo", -1)]) / (2 * SHIFT_BETA * nominal)
        found[name] = (per_volt, per_beta)
    return nominal, found


def matched_devices(size, found, apart=False):
    """Matched entries of every MOS group of the cell, with the sensitivities found = {group: (per_volt,
    per_beta)}. A stack's units are instances of their own in either writing."""
    circuit = nabias.circuit(size)
    shapes = {}
    for cell in [circuit] + circuit.cells():
        for device in cell.devices:
            if isinstance(device, Mos):
                name = re.sub(r"_\d+$", "", device.name).upper()
                shapes.setdefault(name, []).append(device)
    if set(shapes) != set(found):
        raise ValueError(f"sensitivities for {sorted(found)}, devices {sorted(shapes)}")
    devices = []
    for name, units in shapes.items():
        first = units[0]
        if any((unit.kind, unit.w, unit.l) != (first.kind, first.w, first.l) for unit in units):
            raise ValueError(f"{name}: its units differ in kind, W or L")
        count = sum(unit.units for unit in units)
        devices.append(Matched(name, first.kind, first.w, first.l, count, count if apart else len(units),
                               *found[name]))
    return devices


def matched_area_um2(size):
    """Gate area of the core (M2 to M5) and mirror (M6 to M13) arrays, units x W x L."""
    core, mirror = nabias.subcells(size)
    return math.fsum(device.units * device.w * device.l for circuit in (core, mirror) for device in circuit.devices)


def _um(pair_nm):
    return pair_nm[0] / 1000, pair_nm[1] / 1000


def _floorplan(subcells, stack_units, stack_pitch, startup):
    """Width and height of the smallest max(width, height) over a few arrangements: the two
    sub-cells side by side or one above the other, the stack's units in rows below them or in
    columns beside them, and the start-up in a row at the bottom."""
    (first_w, first_h), (second_w, second_h) = subcells.values()
    groups = [(first_w + second_w, max(first_h, second_h)), (max(first_w, second_w), first_h + second_h)]
    best = None
    for group_w, group_h in groups:
        for columns in range(1, stack_units + 1):
            stack_w = columns * stack_pitch[0]
            stack_h = -(-stack_units // columns) * stack_pitch[1]
            below = (max(group_w, stack_w, startup[0]), group_h + stack_h + startup[1])
            beside = (max(group_w + stack_w, startup[0]), max(group_h, stack_h) + startup[1])
            for width, height in (below, beside):
                candidate = (max(width, height), width * height, width, height)
                if best is None or candidate < best:
                    best = candidate
    return best[2], best[3]


def layout_size_um(size):
    """Bounding boxes of the two matched sub-cells as built, and an estimate of the whole cell.

    The stacks and start-up are not drawn yet. Each of their units is counted at the placement
    pitch that inulay.devices gives it (Library.mos(...).pitch), C1 and C2 at their plate sides, with
    the start-up's units in columns beside the plates. Rings around
    the stacks, the cap's via stack and the wiring between blocks are left out, so the summed area
    is a lower bound and the floorplan an optimistic one."""
    core, mirror = nabias.subcells(size)
    sizes = {}
    for circuit, drawn in ((core, cells.ncore_layout), (mirror, cells.pmirror_layout)):
        array = drawn(circuit)
        box = array.build(circuit.ports).dbbox()
        sizes[circuit.name] = (box.width(), box.height())

    library = Library(new_layout())
    stack = size["stack"]
    stack_pitch = _um(library.mos("nmos", stack["w"], stack["unit_l"]).pitch)
    stack_units = stack["m14_units"] + stack["m15_units"]

    start = size["startup"]
    startup_units = [(_um(library.mos("nmos", start[f"{name}_w"], start[f"{name}_l"]).pitch), start[f"{name}_units"])
                     for name in ("m1", "m16", "m17")]
    if start.get("m20_units"):
        startup_units.append((_um(library.mos("nmos", start["m1_w"], start["m1_l"]).pitch), start["m20_units"]))
    arm = size.get("rearm")
    if arm:
        startup_units += [(_um(library.mos("pmos", arm["m18_w"], arm["m18_l"]).pitch), 1),
                          (_um(library.mos("nmos", arm["m19_w"], arm["m19_l"]).pitch), arm["m19_units"]),
                          (_um(library.mos("nmos", arm["m21_w"], arm["m21_l"]).pitch), arm["m21_units"])]
    plates = [start["c1_side"]] + ([size["coupling"]["c2_side"]] if "coupling" in size else [])
    # the start-up's units stand in columns as tall as the larger plate, beside the plates
    height = max(plates + [pitch[1] for pitch, _ in startup_units])
    per_column = max(1, int(height // max(pitch[1] for pitch, _ in startup_units)))
    count = sum(units for _, units in startup_units)
    columns = -(-count // per_column)
    startup = (sum(plates) + columns * max(pitch[0] for pitch, _ in startup_units), height)

    width, height = _floorplan(sizes, stack_units, stack_pitch, startup)
    area = (sum(w * h for w, h in sizes.values()) + stack_units * stack_pitch[0] * stack_pitch[1]
            + startup[0] * startup[1])
    return {
        **sizes,
        "stack_unit_pitch": stack_pitch,
        "stack_units": stack_units,
        "stack_area_um2": stack_units * stack_pitch[0] * stack_pitch[1],
        "startup_estimate": startup,
        "cell_estimate": (width, height),
        "area_estimate_um2": area,
    }


def _unit(text):
    try:
        w, l = (float(part) for part in text.split("/"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not W/L in um") from None
    return w, l


def resized(size, core=None, mirror=None, m14_units=None, units=None):
    """A copy of size with other core or mirror unit sizes, another count of units per branch in
    both, or another M14 count. The count is checked when the circuit is built."""
    size = copy.deepcopy(size)
    for key, unit in (("core", core), ("mirror", mirror)):
        if unit is not None:
            size[key]["w"], size[key]["l"] = unit
        if units is not None:
            size[key]["units"] = units
    if m14_units is not None:
        size["stack"]["m14_units"] = m14_units
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description="sigma/mean of Iref over fixed seeds at tt, 27 C")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--first", type=int, default=1, help="first seed (default 1)")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--core", type=_unit, help="core unit W/L in um, in place of the sizing's")
    parser.add_argument("--mirror", type=_unit, help="mirror unit W/L in um, in place of the sizing's")
    parser.add_argument("--units", type=int,
                        help="core and mirror units per branch, in place of the sizing's (even, 2 to 8)")
    parser.add_argument("--m14", type=int, help="M14 unit count, in place of the sizing's")
    parser.add_argument("--hand", action="store_true",
                        help="the hand estimate from the kit's mismatch terms and the loop's sensitivities, "
                             "in place of the seeded runs")
    views = parser.add_mutually_exclusive_group()
    views.add_argument("--netlist", type=Path,
                       help="a netlist of nabias to run in place of the schematic, such as the extracted one")
    views.add_argument("--units-apart", action="store_true",
                       help="the schematic with one instance a unit, in place of one instance with m")
    arguments = parser.parse_args(argv)

    size = resized(nabias.sizing(), arguments.core, arguments.mirror, arguments.m14, arguments.units)
    # Build once before the pool starts, so an illegal size is refused here and not as a failure of every seed.
    try:
        nabias.circuit(size)
    except SizeError as error:
        parser.error(str(error))

    if arguments.hand:
        if arguments.netlist or arguments.units_apart:
            parser.error("--hand runs the schematic and prints both ways of writing the units")
        return print_hand(size, arguments.folder, arguments.workers)

    view = arguments.netlist
    if arguments.units_apart:
        view = units_apart_netlist(size, arguments.folder / "units_apart.spice")
    elif view is not None and not view.is_file():
        parser.error(f"{view} is missing")

    seeds = range(arguments.first, arguments.first + arguments.seeds)
    result = sigma_over_mean(size, seeds, arguments.folder, arguments.workers, view)
    nominal = _run_seed(arguments.folder / "nominal", size, netlist=view)
    area = matched_area_um2(size)
    layout = layout_size_um(size)

    print(f"{'seed':>6} {'iref_na':>9}")
    for seed, value in result["values"].items():
        print(f"{seed:>6} {value:9.4f}")
    print()
    rows = [
        ("core unit", f"{size['core']['w']:g}/{size['core']['l']:g} um, {size['core']['units']} per branch"),
        ("mirror unit", f"{size['mirror']['w']:g}/{size['mirror']['l']:g} um, {size['mirror']['units']} per branch"),
        ("M14 units", f"{size['stack']['m14_units']}"),
        ("netlist", "schematic, units as one instance with m" if view is None else str(view)),
        ("seeds", f"{seeds.start} to {seeds.stop - 1}"),
        ("Iref nominal", f"{nominal:.4f} nA (no mismatch)"),
        ("Iref mean", f"{result['mean']:.4f} nA"),
        ("sigma", f"{result['sigma']:.4f} nA"),
        ("sigma/mean", f"{result['sigma_over_mean']:.4f} (limit {LIMIT})"),
        ("95% interval", "{:.4f} to {:.4f} (bootstrap)".format(*interval(result["values"].values()))),
        ("matched gate", f"{area:.0f} um2"),
    ]
    for name in ("nabias_ncore", "nabias_pmirror"):
        rows.append((name, "{:.1f} x {:.1f} um".format(*layout[name])))
    pitch = layout["stack_unit_pitch"]
    rows += [
        ("stacks (estimate)", f"{layout['stack_units']} units at {pitch[0]:g} x {pitch[1]:g} um, "
                              f"{layout['stack_area_um2']:.0f} um2"),
        ("start-up (estimate)", "{:.1f} x {:.1f} um".format(*layout["startup_estimate"])),
        ("cell (estimate)", "{:.1f} x {:.1f} um, {:.0f} um2 against {:g} x {:g} um".format(
            *layout["cell_estimate"], layout["area_estimate_um2"], SIDE_LIMIT_UM, SIDE_LIMIT_UM)),
    ]
    for name, value in rows:
        print(f"{name:<20} {value}")
    return 0


def print_hand(size, folder, workers=WORKERS):
    kit = kit_mismatch()
    nominal, found = sensitivities(size, folder, workers=workers)
    written = {apart: hand_parts(matched_devices(size, found, apart), kit) for apart in (False, True)}
    print(f"Iref without mismatch {nominal:.4f} nA at tt, 27 C")
    print(f"{'device':<7} {'kind':<5} {'W/L um':>8} {'units':>5} {'%/mV':>8} {'%/% beta':>9} "
          f"{'with m':>8} {'apart':>8}")
    for device in matched_devices(size, found):
        print(f"{device.name:<7} {device.kind:<5} {f'{device.w:g}/{device.l:g}':>8} {device.units:>5} "
              f"{device.per_volt / 10:8.3f} {device.per_beta:9.3f} "
              f"{written[False][device.name]:8.4f} {written[True][device.name]:8.4f}")
    print(f"{'all':<38} {written[False]['all']:8.4f} {written[True]['all']:8.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
