"""Device fits of the bias cell from ngspice sweeps of single sg13_hv_nmos units."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from inulay.bias import measure
from inulay.bias import nabias, sim

TEMPERATURES = (-20, 27, 85)
MAX_PROCESSES = 3
TIMEOUT = 120

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# windows of the fits
WEAK_PER_SQUARE = (0.05e-9, 0.5e-9)
PAIR_CURRENTS = (1e-9, 8e-9)
PAIR_REFERENCE = 3.5e-9
TRIODE_DRAINS = (0.010, 0.020, 0.030)
# The linear triode law is fitted where node g sits (0.88 to 0.95 V). Over 0.7 to 1.1 V it read
# M14's conductance 2% high there, and the loop multiplies that by about 2.4.
TRIODE_GATES = (0.85, 1.0)
# In unit terms (current times units) M15's 14 nA through 125 units is 1.75 uA. The window holds 100 to
# 160 units at 2.6 to 4.2 nA of Iref.
SATURATION_CURRENTS = (0.8e-6, 3.2e-6)


class FitError(RuntimeError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def units():
    """(w, l) in um of the core unit and the stack unit, from the committed sizing."""
    size = nabias.sizing()
    return {"core": (size["core"]["w"], size["core"]["l"]),
            "stack": (size["stack"]["w"], size["stack"]["unit_l"])}


# ngspice runs

CONTROL = """.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{steps}
.endc
.end
"""


def run(folder, title, body, steps, process="tt", temp=27):
    """One deck of our own devices in folder, with the kit models and conditions of sim.header."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sim.spiceinit(folder)
    # The pair and the stacks run at a few nA, so abstol is taken well below its default of 1 pA.
    deck = (title + "\n" + sim.header(process, temp=temp) + ".options abstol=1e-15\n" + body
            + CONTROL.format(steps=steps))
    log = sim.ngspice(folder, deck, error=FitError, timeout=TIMEOUT)
    errors = [line for line in log.splitlines() if line.strip().lower().startswith("error")]
    if errors:
        raise FitError(f"ngspice reported errors in {folder}: {errors[:3]}")
    return log


def device(name, drain, gate, source, w, l, count=1):
    return f"{name} {drain} {gate} {source} 0 sg13_hv_nmos w={w}u l={l}u ng=1 m={count}\n"


def weak_deck(folder, unit, temp, process="tt"):
    w, l = units()[unit]
    body = device("XM", "d", "g", "0", w, l) + "VD d 0 DC 1.0\nVG g 0 DC 0\n"
    steps = "save i(vd)\ndc vg 0 1.2 0.002\nwrdata weak.txt i(vd)"
    run(folder, f"weak inversion of one {w}/{l} um unit", body, steps, process, temp)


def pair_deck(folder, temp, process="tt"):
    """M2 and M3 at equal currents and equal drain voltages, the wide device's source lifted, bulk at VSS."""
    core = nabias.sizing()["core"]
    w, l, count = core["w"], core["l"], core["units"]
    body = (device("XM2", "x", "x", "0", w, l, count) + device("XM3", "y", "x", "s", w, l, 2 * count)
            + "EY y 0 x 0 1\nIX 0 feed DC 1n\nVM feed x DC 0\nFS s 0 VM 1\n")
    low, high = PAIR_CURRENTS
    steps = f"save v(x) v(s)\ndc ix {low} {high} {(high - low) / 70}\nwrdata pair.txt v(x) v(s)"
    run(folder, "core pair 1:2 with the wide device's bulk at VSS", body, steps, process, temp)


def triode_deck(folder, temp, process="tt"):
    w, l = units()["stack"]
    body = device("XM", "d", "g", "0", w, l) + "VD d 0 DC 0.01\nVG g 0 DC 0.9\n"
    low, high = TRIODE_GATES
    steps = "save i(vd)\n" + "\n".join(
        f"alter vd dc = {drain}\ndc vg {low} {high} 0.01\nwrdata triode_{round(drain * 1000)}mv.txt i(vd)"
        for drain in TRIODE_DRAINS)
    run(folder, f"triode of one {w}/{l} um unit at small drain voltages", body, steps, process, temp)


def saturation_deck(folder, temp, process="tt", count=1):
    """A diode-connected unit, or a diode stack of count units at 1/count of the unit's currents."""
    w, l = units()["stack"]
    nodes = ["g"] + [f"n{index}" for index in range(1, count)] + ["0"]
    body = "".join(device(f"XM{index + 1}", nodes[index], "g", nodes[index + 1], w, l) for index in range(count))
    body += "IG 0 g DC 1n\n"
    low, high = (current / count for current in SATURATION_CURRENTS)
    steps = f"save v(g)\ndc ig {low} {high} {(high - low) / 60}\nwrdata saturation.txt v(g)"
    run(folder, f"diode-connected stack of {count} {w}/{l} um units", body, steps, process, temp)


def stack_saturation_deck(folder, temp, process="tt"):
    saturation_deck(folder, temp, process, nabias.sizing()["stack"]["m15_units"])


def decks(temperatures=TEMPERATURES):
    """(folder name, deck, arguments) of every run of the fits."""
    jobs = []
    for temp in temperatures:
        jobs += [(f"weak_core_{temp}", weak_deck, ("core", temp)),
                 (f"weak_stack_{temp}", weak_deck, ("stack", temp)),
                 (f"pair_{temp}", pair_deck, (temp,)),
                 (f"triode_{temp}", triode_deck, (temp,)),
                 (f"saturation_{temp}", saturation_deck, (temp,)),
                 (f"stack_saturation_{temp}", stack_saturation_deck, (temp,))]
    return jobs


def simulate(folder, temperatures=TEMPERATURES, process="tt"):
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        futures = [pool.submit(deck, folder / name, *arguments, process=process)
                   for name, deck, arguments in decks(temperatures)]
        for future in futures:
            future.result()


# reading and fitting

def _columns(path, *names):
    try:
        table = measure.read_table(path)
        columns = [measure.column(table, name) for name in names]
    except measure.MeasureError as error:
        raise FitError(f"{path}: {error}") from None
    if len(columns[0]) < 5:
        raise FitError(f"{path}: {len(columns[0])} points are too few for a fit")
    return columns


def _window(values, low, high, what, minimum=5):
    inside = (values >= low) & (values <= high)
    if inside.sum() < minimum:
        raise FitError(f"{what}: {inside.sum()} points inside {low:.3g} to {high:.3g}")
    return inside


def _line(x, y, what, tolerance):
    """Least-squares line y = a x + b, refused when its rms residual passes tolerance times the span of y."""
    span = np.ptp(y)
    if span == 0 or np.ptp(x) == 0:
        raise FitError(f"{what}: no line through the points")
    slope, intercept = np.polyfit(x, y, 1)
    rms = math.sqrt(np.mean((y - (slope * x + intercept)) ** 2))
    if rms > tolerance * span:
        raise FitError(f"{what}: the points are not on a line (rms {rms:.3g} against a span of {span:.3g})")
    return float(slope), float(intercept)


def slope_factor(folder, unit, temp):
    """n from d ln(Id)/dVgs = 1 / (n UT), source and bulk at 0, drain at 1 V, low current."""
    w, l = units()[unit]
    gate, current = _columns(Path(folder) / "weak.txt", "v-sweep", "i(vd)")
    current = -current
    if np.any(current <= 0):
        raise FitError(f"{folder}: drain current is not positive everywhere")
    inside = _window(current / (w / l), *WEAK_PER_SQUARE, f"{folder} weak inversion")
    slope, _ = _line(gate[inside], np.log(current[inside]), f"{folder} ln(Id)", 0.01)
    n = 1 / (slope * thermal_voltage(temp))
    if not 1 < n < 3:
        raise FitError(f"{folder}: slope factor {n:.3g} is not physical")
    return n


def body_factor(folder, temp):
    """n_eff = V_R / (UT ln 2) of the core pair, fitted as n_eff + c (I - 3.5 nA) over the pair's currents.

    With the wide device's bulk at VSS the weak-inversion model gives V_R = UT ln 2, so n_eff is 1 plus
    the moderate-inversion and drain terms, not the slope factor n."""
    current, source = _columns(Path(folder) / "pair.txt", "i-sweep", "v(s)")
    if np.any(source <= 0) or np.any(current <= 0):
        raise FitError(f"{folder}: V_R or the pair current is not positive")
    n_eff = source / (thermal_voltage(temp) * math.log(2))
    slope, intercept = _line(current - PAIR_REFERENCE, n_eff, f"{folder} n_eff", 0.02)
    if not 0.8 < intercept < 2:
        raise FitError(f"{folder}: n_eff {intercept:.3g} at {PAIR_REFERENCE * 1e9:g} nA is not physical")
    return {"n_eff": intercept, "n_eff_per_na": slope * 1e-9,
            "vr_mv": float(np.interp(PAIR_REFERENCE, current, source)) * 1e3}


def triode(folder, gates=TRIODE_GATES):
    """k' and VT from the conductance at Vds -> 0, G0 = k' (W/L) (Vgs - VT), and n_t from the drain term
    of Id = k' (W/L) (Vgs - VT - n_t Vds / 2) Vds."""
    w, l = units()["stack"]
    conductances = []
    for drain in TRIODE_DRAINS:
        gate, current = _columns(Path(folder) / f"triode_{round(drain * 1000)}mv.txt", "v-sweep", "i(vd)")
        current = -current
        if np.any(current <= 0):
            raise FitError(f"{folder}: triode current is not positive everywhere")
        conductances.append(current / drain)
    if len({len(column) for column in conductances}) != 1:
        raise FitError(f"{folder}: the triode sweeps differ in length")

    # G = G0 - (k' (W/L) n_t / 2) Vds at every gate voltage
    slopes, zero = np.polyfit(np.array(TRIODE_DRAINS), np.array(conductances), 1)
    inside = _window(gate, *gates, f"{folder} triode")
    gain, offset = _line(gate[inside], zero[inside], f"{folder} G0", 0.05)
    kprime = gain / (w / l)
    vt = -offset / gain
    n_triode = float(np.mean(-2 * slopes[inside] / (kprime * (w / l))))
    if not (kprime > 0 and 0.3 < vt < 1.2):
        raise FitError(f"{folder}: k' {kprime:.3g} A/V2 and VT {vt:.3g} V are not physical")
    return {"kprime": kprime, "vt": vt, "n_triode": n_triode}


def saturation(folder, kprime, count=1):
    """VT_s and n_s of Id = (k' / (2 n_s)) (W / (count L)) (Vgs - VT_s)^2 of a diode-connected unit or
    stack, with the triode k'."""
    w, l = units()["stack"]
    current, gate = _columns(Path(folder) / "saturation.txt", "i-sweep", "v(g)")
    if np.any(current <= 0) or np.any(gate <= 0):
        raise FitError(f"{folder}: diode current or voltage is not positive")
    # a false operating point of a long stack (one came out of a plain .op of 100 units) breaks the rise
    if np.any(np.diff(gate) <= 0):
        raise FitError(f"{folder}: the diode voltage does not rise with its current")
    gain, offset = _line(gate, np.sqrt(current), f"{folder} sqrt(Id)", 0.01)
    beta = gain ** 2 / (w / (count * l))
    vt = -offset / gain
    n_s = kprime / (2 * beta)
    if not (0.3 < vt < 1.2 and 1 < n_s < 3):
        raise FitError(f"{folder}: VT_s {vt:.3g} V and n_s {n_s:.3g} are not physical")
    return {"vt_s": vt, "n_s": n_s}


def fit(folder, temperatures=TEMPERATURES, triode_gates=TRIODE_GATES):
    """Every fitted value of the runs in folder, keyed by temperature. triode_gates can narrow the window
    of the triode law, which the sweep covers from 0.7 to 1.1 V."""
    folder = Path(folder)
    values = {}
    for temp in temperatures:
        entry = {"n_core": slope_factor(folder / f"weak_core_{temp}", "core", temp),
                 "n_stack_unit": slope_factor(folder / f"weak_stack_{temp}", "stack", temp)}
        entry.update(body_factor(folder / f"pair_{temp}", temp))
        entry.update(triode(folder / f"triode_{temp}", triode_gates))
        entry.update(saturation(folder / f"saturation_{temp}", entry["kprime"]))
        stack = saturation(folder / f"stack_saturation_{temp}", entry["kprime"],
                           nabias.sizing()["stack"]["m15_units"])
        entry.update(vt_s_stack=stack["vt_s"], n_s_stack=stack["n_s"])
        values[temp] = entry
    return values


def characterise(folder, temperatures=TEMPERATURES, process="tt"):
    simulate(folder, temperatures, process)
    return fit(folder, temperatures)


COLUMNS = [("n_core", "n 3/6", 1, ".3f"), ("n_stack_unit", "n 3/10", 1, ".3f"), ("vr_mv", "V_R (mV)", 1, ".3f"),
           ("n_eff", "n_eff", 1, ".4f"), ("n_eff_per_na", "n_eff/nA", 1, ".5f"),
           ("kprime", "k' (uA/V2)", 1e6, ".3f"), ("vt", "VT (V)", 1, ".4f"), ("n_triode", "n_t", 1, ".3f"),
           ("vt_s", "VT_s (V)", 1, ".4f"), ("n_s", "n_s", 1, ".3f"), ("vt_s_stack", "stack VT_s", 1, ".4f"),
           ("n_s_stack", "stack n_s", 1, ".3f")]


def table(values):
    lines = ["T (C)" + "".join(f"{title:>12}" for _, title, _, _ in COLUMNS)]
    for temp, entry in values.items():
        lines.append(f"{temp:>5}" + "".join(f"{entry[key] * scale:>12{form}}" for key, _, scale, form in COLUMNS))
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m inulay.bias.fits FOLDER", file=sys.stderr)
        return 2
    try:
        values = characterise(argv[0])
    except FitError as error:
        print(f"fits: {error}", file=sys.stderr)
        return 1
    print(table(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
