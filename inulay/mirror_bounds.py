"""Bounds of the mirror rows, from ngspice fits of single hv units at each case's sizes and drain current."""

import csv
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from inulay import kit as kitmodule
from inulay import sim
from inulay.primitives.widlar import MODEL as RESISTOR

ROOT = Path(__file__).resolve().parent.parent
FITS = ROOT / "inulay" / "mirror_fits.csv"
RUNS = ROOT / "build" / "mirror_fits"
FIRST_LINE = ("# Written by python3 -m inulay.cases --fit (inulay/mirror_bounds.py) from tests/cases/mirrors.toml, "
              "signoff/primitives.limits.toml and the kit's models; run it again after changing any of them.")

# simulator options of signoff/primitives.toml, which our own fits share
SPICE_OPTIONS = "reltol=1e-4 gmin=1e-15 abstol=1e-15"
TIMEOUT = 120
SWEEP_STEP = 0.005
# the diode's current is swept this far either side of the unit's own for gm
DIODE_SPAN = 0.1
DIODE_POINTS = 20
# The conductance law is fitted from 0.5 V up to just past the operating point. Below 0.5 V the 3/10 um
# NMOS unit at 1 uA is still leaving its knee.
LAW_LOW = 0.5
LAW_PAST_OPERATING_POINT = 0.15
# greatest deviation of ln(gds/Id) from the law, 15% in gds
LAW_TOLERANCE = math.log(1.15)
# a line through the diode's points may leave them by this fraction of their span
LINE_TOLERANCE = 0.01

# the fitted ratio error and output resistance are moved by this factor against the mirror
MARGIN = 2.0
# The Widlar's output current may stray this fraction beyond its fitted range over the corners. The fit
# composes the same kit models as the bench, so only the drawn resistor can move it (signoff's LVS does not
# compare resistor bodies), and a factor of 2 in R1 moves it by far more in every case that R1 degenerates.
CURRENT_MARGIN = 0.05
# the Widlar's source sweep, in V
SOURCE_STEP = 0.001

# only the gate voltage of the wide-swing bias diode M5 is used
SWEPT = ("unit", "cascode", "output")


class FitError(RuntimeError):
    pass


def operating_voltage(vdd):
    return vdd / 2


def resolution_pct(options=SPICE_OPTIONS):
    """Smallest ratio error that the bench's .op resolves (%): the simulator's relative tolerance."""
    for option in options.split():
        key, _, value = option.partition("=")
        if key == "reltol":
            return 100 * float(value)
    raise FitError(f"the simulator options {options!r} set no reltol")


@dataclass(frozen=True)
class Unit:
    role: str
    kind: str
    w: float
    l: float
    current: float
    # where the source sits: on the rail, on the unit diode's voltage, on a follower from the bias diode, or
    # lifted from the rail by lift volts
    source: str = "rail"
    lift: float = 0.0


def units(case):
    """The units that a case's bounds are fitted on at a current known beforehand: M1 and M2 (unit), the
    cascodes (cascode), M5 (bias), each at its own drain current in A. The Widlar's M2 and R1 follow from
    its operating point."""
    per_unit = case["iin_ua"] * 1e-6 / case["units_in"]
    found = [Unit("unit", case["kind"], case["w"], case["l"], per_unit)]
    if case["type"] in ("cascode", "cascode_output", "wide_swing"):
        source = "follower" if case["type"] == "wide_swing" else "unit"
        found.append(Unit("cascode", case["kind"], case["cascode_w"], case["cascode_l"], per_unit, source))
    if case["type"] == "wide_swing":
        found.append(Unit("bias", case["kind"], case["bias_w"], case["bias_l"],
                          case["iin_ua"] * 1e-6 / case["bias_units"]))
    return found


# ngspice runs

def _held(kind, plus, minus, volts):
    """A source that holds plus volts away from minus in the direction in which the unit conducts."""
    return (plus, minus, volts) if kind == "nmos" else (minus, plus, volts)


def _unit_lines(unit, vdd):
    role = unit.role
    model = f"sg13_hv_{unit.kind} w={unit.w:g}u l={unit.l:g}u ng=1 m=1"
    rail = "0" if unit.kind == "nmos" else "rail"
    vop = operating_voltage(vdd)
    source = rail if unit.source == "rail" else f"s_{role}"
    lines = []
    if unit.source == "unit":
        lines.append(f"E_{role} {source} 0 g_unit 0 1")
    elif unit.source == "lifted":
        lines.append("V_{0} {1} {2} DC {3:.6g}".format(role, *_held(unit.kind, source, rail, unit.lift)))
    elif unit.source == "follower":
        # a follower on the bias diode's gate, carrying the unit's current, finds the cascode's source
        lines += [f"XF_{role} f_drain g_bias f_source {rail} {model}",
                  "VF_{0} {1} {2} DC {3}".format(role, *_held(unit.kind, "f_drain", rail, vop)),
                  f"IF_{role} f_source 0 DC {unit.current:.6g}" if unit.kind == "nmos"
                  else f"IF_{role} rail f_source DC {unit.current:.6g}",
                  f"E_{role} {source} 0 f_source 0 1"]
    # an NMOS diode is fed into its gate, a PMOS one feeds VSS
    lines += [f"XD_{role} g_{role} g_{role} {source} {rail} {model}",
              f"IG_{role} 0 g_{role} DC {unit.current:.6g}" if unit.kind == "nmos"
              else f"IG_{role} g_{role} 0 DC {unit.current:.6g}"]
    low, high = unit.current * (1 - DIODE_SPAN), unit.current * (1 + DIODE_SPAN)
    probes = f"v(g_{role})" + (f" v({source})" if unit.source != "rail" else "")
    steps = [f"dc IG_{role} {low:.6g} {high:.6g} {(high - low) / DIODE_POINTS:.6g}",
             f"wrdata diode_{role}.txt {probes}"]
    if role in SWEPT:
        # VD holds the copy's drain its sweep's value away from its source
        lines += [f"XO_{role} d_{role} g_{role} {source} {rail} {model}",
                  "VD_{0} {1} {2} DC {3}".format(role, *_held(unit.kind, f"d_{role}", source, vop))]
        steps += [f"dc VD_{role} 0 {vdd} {SWEEP_STEP}", f"wrdata output_{role}.txt i(vd_{role})"]
    return lines, steps


def _widlar_lines(case, vdd):
    """One unit of M2 on the unit diode's gate, its drain at the bench's output voltage and its source
    swept away from the rail, and R1 across the same sweep; the two currents cross at the mirror's
    operating point."""
    kind = case["kind"]
    rail = "0" if kind == "nmos" else "rail"
    model = f"sg13_hv_{kind} w={case['w']:g}u l={case['l']:g}u ng=1 m=1"
    vop = operating_voltage(vdd)
    lines = [f"XW_output w_drain g_unit w_source {rail} {model}",
             "VW_drain {} {} DC {:.6g}".format(*_held(kind, "w_drain", rail, vop)),
             "VW_source {} {} DC 0".format(*_held(kind, "w_source", rail, 0)),
             "EW_resistor w_resistor 0 w_source 0 1",
             "VW_sense w_resistor w_chain0 DC 0"]
    segments = case["segments"]
    for index in range(segments):
        end = rail if index == segments - 1 else f"w_chain{index + 1}"
        lines.append(f"XW_resistor{index} w_chain{index} {end} {rail} {RESISTOR} w={case['resistor_w']:g}u "
                     f"l={case['resistor_l']:g}u b=0")
    steps = [f"dc VW_source 0 {vop:.6g} {SOURCE_STEP}", "wrdata widlar.txt i(vw_drain) i(vw_sense)"]
    return lines, steps


def deck(name, unit_list, corner, more=None):
    """Each unit twice: a diode fed its current, and a copy whose gate follows the diode and whose drain is
    swept from its source across the supply. more adds (lines, steps) of its own."""
    vdd = corner["vdd"]
    models = kitmodule.load().ngspice_models
    lines = [f"unit fits of {name} at {corner['name']}", f".lib {models / 'cornerMOShv.lib'} mos_{corner['process']}",
             f".lib {models / 'cornerRES.lib'} res_{corner.get('res', 'typ')}",
             f".temp {corner['temp']}", f".options {SPICE_OPTIONS}"]
    steps = ["set num_threads=1", "set wr_vecnames", "set wr_singlescale", "set numdgt=12"]
    if any(unit.kind == "pmos" for unit in unit_list):
        lines.append(f"VRAIL rail 0 DC {vdd}")
    for unit in unit_list:
        more_lines, more_steps = _unit_lines(unit, vdd)
        lines += more_lines
        steps += more_steps
    if more:
        lines += more[0]
        steps += more[1]
    return "\n".join(lines + [".control", *steps, ".endc", ".end"]) + "\n"


def simulate(name, unit_list, corner, folder, more=None, deck_name="fit"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # a run never reads the tables of an earlier one
    for table in folder.glob("*.txt"):
        table.unlink()
    sim.spiceinit(folder)
    log = sim.ngspice(folder, deck(name, unit_list, corner, more), error=FitError, timeout=TIMEOUT, name=deck_name)
    errors = [line for line in log.splitlines() if line.strip().lower().startswith(("error", "doanalyses"))]
    if errors:
        raise FitError(f"ngspice reported errors in {folder}: {errors[:3]}")


# reading and fitting

def _columns(path, *names):
    try:
        table = sim.read_table(path)
        return [sim.column(table, name) for name in names]
    except sim.MeasureError as error:
        raise FitError(f"{path}: {error}") from None


def diode(path, unit, vdd):
    """(gate-source voltage in V, gm in S, source's distance from the rail in V) of the diode at the unit's
    current, from its sweep around it."""
    if unit.source == "rail":
        current, gate = _columns(path, "i-sweep", "v(g_")
        source = np.zeros_like(gate) if unit.kind == "nmos" else np.full_like(gate, vdd)
    else:
        current, gate, source = _columns(path, "i-sweep", "v(g_", "v(s_")
    volts = gate - source if unit.kind == "nmos" else source - gate
    lifted = source if unit.kind == "nmos" else vdd - source
    if current.size < 5 or np.any(np.diff(volts) <= 0):
        raise FitError(f"{path}: the diode voltage does not rise with its current")
    gm, offset = np.polyfit(volts, current, 1)
    rms = math.sqrt(np.mean((current - (gm * volts + offset)) ** 2))
    if rms > LINE_TOLERANCE * np.ptp(current):
        raise FitError(f"{path}: the diode's current is not a line over its sweep (rms {rms:.3g} A)")
    vgs = float(np.interp(unit.current, current, volts))
    if not 0.2 < vgs < vdd:
        raise FitError(f"{path}: a gate-source voltage of {vgs:.3g} V is not physical")
    if np.ptp(lifted) > 1e-6 or not 0 <= lifted[0] < vdd:
        raise FitError(f"{path}: the diode's source is not held between the rails")
    return vgs, float(gm), float(lifted[0])


def output(path):
    """(drain-source voltages, drain currents) of the swept copy, both as magnitudes."""
    volts, current = _columns(path, "v-sweep", "i(vd_")
    current = np.abs(current)
    if volts.size < 10 or np.any(np.diff(volts) <= 0):
        raise FitError(f"{path}: the drain sweep needs ten or more rising voltages")
    # the sweep starts at Vds = 0, where no current flows
    volts, current = volts[volts > 0], current[volts > 0]
    if np.any(current <= 0):
        raise FitError(f"{path}: the drain current is not positive")
    return volts, current


@dataclass(frozen=True)
class Law:
    """The output conductance over the drain current, gds/Id = a (Vds / 1 V)^-b."""
    a: float
    b: float

    def conductance(self, volts):
        """gds/Id in 1/V at volts from the source."""
        return self.a * volts ** -self.b

    def integral(self, volts):
        if abs(1 - self.b) < 1e-9:
            return self.a * math.log(volts)
        return self.a * volts ** (1 - self.b) / (1 - self.b)

    def rise(self, start, stop):
        """ln(Id(stop) / Id(start))."""
        return self.integral(stop) - self.integral(start)


def _window(volts, low, high):
    inside = (volts >= low) & (volts <= high)
    if inside.sum() < 10:
        raise FitError(f"{inside.sum()} points of the drain sweep lie between {low:g} and {high:g} V")
    return inside


def conductances(volts, current):
    """gds/Id at every point of a drain sweep, in 1/V."""
    return np.gradient(np.log(current), volts)


def law(volts, ratio, low, high):
    """The law fitted by least squares to ln(gds/Id) against ln(Vds) between low and high volts."""
    inside = _window(volts, low, high)
    ratio = ratio[inside]
    if np.any(ratio <= 0):
        raise FitError(f"the drain current falls somewhere between {low:g} and {high:g} V")
    slope, intercept = np.polyfit(np.log(volts[inside]), np.log(ratio), 1)
    worst = float(np.max(np.abs(np.log(ratio) - (slope * np.log(volts[inside]) + intercept))))
    if worst > LAW_TOLERANCE:
        raise FitError(f"gds/Id leaves the power law by {100 * (math.exp(worst) - 1):.0f}% between {low:g} and "
                       f"{high:g} V")
    return Law(float(math.exp(intercept)), float(-slope))


def knee(volts, current, fitted, low, high, band=sim.COMPLIANCE_BAND):
    """Least drain voltage from which the current stays within band of the law, placed on the points
    between low and high volts, up to high."""
    inside = _window(volts, low, high)
    shape = np.array([fitted.integral(volt) for volt in volts])
    offset = np.mean(np.log(current[inside]) - shape[inside])
    near = np.abs(current / np.exp(offset + shape) - 1) <= band
    index = int(np.nonzero(volts <= high)[0][-1])
    if not near[index]:
        raise FitError(f"the drain current is outside {band:.0%} of its law at {volts[index]:g} V")
    while index > 0 and near[index - 1]:
        index -= 1
    return float(volts[index])


@dataclass(frozen=True)
class Fit:
    case: str
    corner: str
    role: str
    kind: str
    w: float
    l: float
    current: float
    process: str
    temp: float
    vdd: float
    vgs: float
    gm: float
    source: float
    # None for a unit whose drain is not swept
    law_a: float | None
    law_b: float | None
    knee: float | None
    # A transistor is fitted as one unit. The Widlar's resistor is fitted as its segments in series, with
    # its current and the voltage across it in current and vgs, and its conductance in gm.
    units: int = 1

    @property
    def law(self):
        return Law(self.law_a, self.law_b)


def fit_unit(folder, name, unit, corner):
    vdd = corner["vdd"]
    folder = Path(folder)
    swept = (None, None, None)
    try:
        vgs, gm, source = diode(folder / f"diode_{unit.role}.txt", unit, vdd)
        if unit.role in SWEPT:
            volts, current = output(folder / f"output_{unit.role}.txt")
            window = (LAW_LOW, operating_voltage(vdd) + LAW_PAST_OPERATING_POINT)
            fitted = law(volts, conductances(volts, current), *window)
            swept = (fitted.a, fitted.b, knee(volts, current, fitted, *window))
    except FitError as error:
        raise FitError(f"{name} {unit.role} at {corner['name']}: {error}") from None
    return Fit(name, corner["name"], unit.role, unit.kind, unit.w, unit.l, unit.current, corner["process"],
               corner["temp"], vdd, vgs, gm, source, *swept)


def operating_point(path, outputs):
    """(current of R1 in A, voltage across it in V, its conductance in S) where outputs units of M2 and R1
    carry one current, from the Widlar sweep."""
    volts, unit, resistor = _columns(path, "v-sweep", "i(vw_drain)", "i(vw_sense)")
    unit, resistor = outputs * np.abs(unit), np.abs(resistor)
    if volts.size < 10 or np.any(np.diff(volts) <= 0):
        raise FitError(f"{path}: the source sweep needs ten or more rising voltages")
    if np.any(np.diff(resistor) <= 0):
        raise FitError(f"{path}: R1's current does not rise with its voltage")
    above = np.nonzero(resistor >= unit)[0]
    if above.size == 0 or above[0] == 0:
        raise FitError(f"{path}: M2 and R1 carry one current nowhere between {volts[0]:g} and {volts[-1]:g} V")
    index = int(above[0])
    low, high = volts[index - 1], volts[index]
    if unit[index - 1] <= 0 or unit[index] <= 0:
        raise FitError(f"{path}: M2 carries no current where it meets R1, at {low:g} V")

    # M2's current exponential and R1's linear within one step of the sweep
    def excess(volt):
        fraction = (volt - low) / (high - low)
        through_unit = unit[index - 1] * (unit[index] / unit[index - 1]) ** fraction
        through_resistor = resistor[index - 1] + fraction * (resistor[index] - resistor[index - 1])
        return through_resistor - through_unit

    volt = brentq(excess, low, high)
    current = float(np.interp(volt, volts, resistor))
    conductance = float(np.interp(volt, volts, np.gradient(resistor, volts)))
    return current, float(volt), conductance


def fit_case(name, case, corner, folder):
    unit_list = units(case)
    if case["type"] != "widlar":
        simulate(name, unit_list, corner, folder)
        return [fit_unit(folder, name, unit, corner) for unit in unit_list]

    # the Widlar's operating point first, then M2's unit at its current and source voltage
    simulate(name, unit_list, corner, folder, more=_widlar_lines(case, corner["vdd"]))
    found = [fit_unit(folder, name, unit, corner) for unit in unit_list]
    try:
        current, volts, conductance = operating_point(Path(folder) / "widlar.txt", case["units_out"])
    except FitError as error:
        raise FitError(f"{name} at {corner['name']}: {error}") from None
    output = Unit("output", case["kind"], case["w"], case["l"], current / case["units_out"], "lifted", volts)
    simulate(name, [output], corner, folder, deck_name="output")
    found.append(fit_unit(folder, name, output, corner))
    found.append(Fit(name, corner["name"], "resistor", RESISTOR, case["resistor_w"], case["resistor_l"], current,
                     corner["process"], corner["temp"], corner["vdd"], volts, conductance, 0.0, None, None, None,
                     case["segments"]))
    return found


def fit_all(named_cases, corners, folder=None, jobs=2):
    """Fits of every unit of every (name, case) at every corner, in the order given."""
    runs = [(name, case, corner) for name, case in named_cases for corner in corners.values()]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(fit_case, name, case, corner, Path(folder or RUNS) / f"{name}_{corner['name']}")
                   for name, case, corner in runs]
        return [fit for future in futures for fit in future.result()]


# the committed table

COLUMNS = [field.name for field in fields(Fit)]
TEXT_COLUMNS = {"case", "corner", "role", "kind", "process"}
SWEPT_COLUMNS = {"law_a", "law_b", "knee"}


def _cell(value):
    if value is None:
        return ""
    return value if isinstance(value, str) else f"{value:.6g}"


def _value(name, text, role):
    if name in TEXT_COLUMNS:
        return text
    if name in SWEPT_COLUMNS and role not in SWEPT:
        if text != "":
            raise ValueError(f"{name} of an unswept unit")
        return None
    number = float(text)
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if name == "units":
        if number != int(number) or number < 1:
            raise ValueError(f"units = {text} is not a whole number of units")
        return int(number)
    return number


def write_fits(found, path=None):
    with open(path or FITS, "w", newline="") as handle:
        handle.write(FIRST_LINE + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for fit in found:
            writer.writerow([_cell(getattr(fit, name)) for name in COLUMNS])


def read_fits(path=None):
    """{(case, corner): {role: Fit}} of the committed table."""
    path = Path(path or FITS)
    if not path.is_file():
        raise FitError(f"{path} is missing; run python3 -m inulay.cases --fit")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != FIRST_LINE:
        raise FitError(f"{path} does not begin with its generator's line")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != COLUMNS:
        raise FitError(f"{path} has the columns {reader.fieldnames}, expected {COLUMNS}")
    found = {}
    for number, record in enumerate(reader, start=3):
        try:
            fit = Fit(**{name: _value(name, record[name], record["role"]) for name in COLUMNS})
        except (TypeError, ValueError) as error:
            raise FitError(f"{path} line {number} is not a fit ({error})") from None
        roles = found.setdefault((fit.case, fit.corner), {})
        if fit.role in roles:
            raise FitError(f"{path} line {number}: {fit.case} {fit.role} at {fit.corner} is given twice")
        roles[fit.role] = fit
    if not found:
        raise FitError(f"{path} holds no fit")
    return found


def _derived(case):
    """{role: (kind, W, L, units)} of the fits whose current follows from the others: the Widlar's M2 unit and
    R1."""
    if case["type"] != "widlar":
        return {}
    return {"output": (case["kind"], case["w"], case["l"], 1),
            "resistor": (RESISTOR, case["resistor_w"], case["resistor_l"], case["segments"])}


def stale(name, case, corners, found):
    """Why the table's fits of a case do not match its parameters and the corners; None when they do."""
    for corner in corners.values():
        fitted = found.get((name, corner["name"]))
        if fitted is None:
            return f"no fit of {name} at {corner['name']}"
        expected = units(case)
        derived = _derived(case)
        if set(fitted) != {unit.role for unit in expected} | set(derived):
            return f"the fits of {name} at {corner['name']} are of {sorted(fitted)}"
        given = {unit.role: (unit.kind, unit.w, unit.l, 1, unit.current) for unit in expected}
        given.update({role: (*sizes, None) for role, sizes in derived.items()})
        for role, (kind, w, l, count, current) in given.items():
            fit = fitted[role]
            numbers = [(fit.w, w), (fit.l, l), (fit.temp, corner["temp"]), (fit.vdd, corner["vdd"])]
            if current is not None:
                numbers.append((fit.current, current))
            if (fit.kind, fit.process, fit.units) != (kind, corner["process"], count) or \
                    not all(math.isclose(a, b, rel_tol=1e-5) for a, b in numbers):
                return f"the {role} fit of {name} at {corner['name']} is of other parameters"
        if derived and not math.isclose(fitted["output"].current * case["units_out"], fitted["resistor"].current,
                                        rel_tol=1e-5):
            return f"the output and resistor fits of {name} at {corner['name']} carry different currents"
    return None


# figures and bounds

def _band_edge(fitted, knee_v, vop, band, degeneration=1.0):
    """Drain voltage below vop at which the unit's current has fallen by band, but never below its knee. A
    source resistor divides the fall by its degeneration 1 + gm R."""
    drop = -math.log(1 - band) * degeneration
    if fitted.rise(knee_v, vop) <= drop:
        return knee_v
    return brentq(lambda volts: fitted.rise(volts, vop) - drop, knee_v, vop)


def figures(case, fitted, vdd, band=sim.COMPLIANCE_BAND):
    """Ratio error (%), output resistance (Mohm), compliance (V) and the output device's knee (V) that the
    fits give for a case at one corner, with every device saturated."""
    vop = operating_voltage(vdd)
    unit = fitted["unit"]
    current = case["iin_ua"] * 1e-6 / case["units_in"]
    outputs = case["units_out"]
    if case["type"] == "widlar":
        return _widlar_figures(case, fitted, vop, band)
    if case["type"] == "simple":
        rise = unit.law.rise(unit.vgs, vop)
        carried = current * math.exp(rise)
        return {"ratio_err_pct": 100 * abs(math.expm1(rise)),
                "rout_mohm": 1 / (outputs * carried * unit.law.conductance(vop)) / 1e6,
                "vcomp_v": _band_edge(unit.law, unit.knee, vop, band), "knee_v": unit.knee}
    cascode = fitted["cascode"]
    if case["type"] in ("cascode", "cascode_output"):
        # The cascodes' drains sit at IN (two diodes) and OUT. The bench holds the cascode output's BIAS at
        # the same two diodes, so its M2 sits where the cascode mirror's does.
        drain = cascode.source
        spread = vop - unit.vgs - cascode.vgs
    else:
        # a wide-swing mirror whose bias leaves M2 below its knee is held to M2 at the knee
        drain = max(cascode.source, unit.knee)
        spread = vop - unit.vgs
    across = vop - drain
    gain = cascode.gm / (current * cascode.law.conductance(across))
    lower = 1 / (outputs * current * unit.law.conductance(drain))
    upper = 1 / (outputs * current * cascode.law.conductance(across))
    return {"ratio_err_pct": 100 * unit.law.conductance(drain) * abs(spread) / (1 + gain),
            "rout_mohm": (lower * (1 + gain) + upper) / 1e6,
            "vcomp_v": drain + cascode.knee, "knee_v": cascode.knee}


def _widlar_figures(case, fitted, vop, band):
    """Output current (uA), output resistance (Mohm), compliance (V) and M2's knee (V) of a Widlar mirror.
    R1 degenerates M2, so rout = R + ro2 (1 + gm2 R) with gmb2 left out, which only lowers it."""
    output, resistor = fitted["output"], fitted["resistor"]
    outputs = case["units_out"]
    across = vop - output.source
    resistance = 1 / resistor.gm
    gm = outputs * output.gm
    ro = 1 / (outputs * output.current * output.law.conductance(across))
    degeneration = 1 + gm * resistance
    edge = _band_edge(output.law, output.knee, across, band, degeneration)
    return {"iout_ua": resistor.current * 1e6, "rout_mohm": (resistance + ro * degeneration) / 1e6,
            "vcomp_v": output.source + edge, "knee_v": output.knee}


def worst(case, name, corners, found):
    """The worst corner's fitted figures: the greatest ratio error, the least output resistance, the
    greatest compliance and the greatest knee; for a Widlar mirror the least and greatest output current
    in place of the ratio error."""
    each = [figures(case, found[(name, corner["name"])], corner["vdd"]) for corner in corners.values()]
    extremes = {"rout_mohm": min(entry["rout_mohm"] for entry in each),
                "vcomp_v": max(entry["vcomp_v"] for entry in each),
                "knee_v": max(entry["knee_v"] for entry in each)}
    if case["type"] == "widlar":
        extremes.update(iout_ua_min=min(entry["iout_ua"] for entry in each),
                        iout_ua_max=max(entry["iout_ua"] for entry in each))
    else:
        extremes["ratio_err_pct"] = max(entry["ratio_err_pct"] for entry in each)
    return extremes


def limits(case, name, corners, found):
    """Bounds of the ratio (or the Widlar's output current), output resistance and compliance rows of a
    case: the worst corner's fit, moved by the margin against the mirror. The compliance takes the output
    device's knee margin times, since the fit ends saturation 1% off the conductance law and the bench 1% off
    the current at the operating point."""
    reason = stale(name, case, corners, found)
    if reason:
        raise FitError(f"{reason}; run python3 -m inulay.cases --fit")
    fitted = worst(case, name, corners, found)
    bounds = {"rout_mohm": fitted["rout_mohm"] / MARGIN,
              "vcomp_v": fitted["vcomp_v"] + (MARGIN - 1) * fitted["knee_v"]}
    if case["type"] == "widlar":
        bounds.update(iout_ua_min=fitted["iout_ua_min"] * (1 - CURRENT_MARGIN),
                      iout_ua_max=fitted["iout_ua_max"] * (1 + CURRENT_MARGIN))
    else:
        bounds["ratio_err_pct"] = max(MARGIN * fitted["ratio_err_pct"], resolution_pct())
    return bounds
