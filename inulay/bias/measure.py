"""Post steps of the bias cell's benches: fits, settling times and the hold of operating points."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from inulay.sim import MeasureError, band, column, print_figures, read_table

SETTLING_BAND = 0.05
FINAL_TOLERANCE = 0.01
# ngspice prints this when gmin and source stepping both failed and it fell back to a transient
# operating point, which returns a non-physical point with no error for our stacked cell.
FALLBACK_MARK = "transient op started"


def exact(table, name):
    """The column of exactly this name, in any case."""
    matches = [key for key in table if key.lower() == name.lower()]
    if len(matches) != 1:
        raise MeasureError(f"no single column {name!r} in the table")
    return table[matches[0]]


def check_log(text):
    if not text.strip():
        raise MeasureError("the simulator log is empty")
    if FALLBACK_MARK in text.lower():
        raise MeasureError("ngspice fell back to a transient operating point, which can't be trusted")
    # ngspice exits 0 after some errors, such as a wrdata of a missing vector
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise MeasureError(f"the simulator log holds an error: {errors[0].strip()}")


class MissingFigure(MeasureError):
    """A figure of the bench has no value. figures holds those that have one."""

    def __init__(self, missing, figures):
        super().__init__("; ".join(f"{name} has no value: {reason}" for name, reason in missing.items()))
        self.missing = dict(missing)
        self.figures = dict(figures)


def _close(value, reference, tolerance):
    return abs(value - reference) <= tolerance * abs(reference)


# hold of an operating point

HOLD_TIME = 1e-3
HOLD_STEP = 10e-6
# At reltol = 1e-4 a point's nodes are known to about 0.1 mV, 0.3% of a subthreshold current, and the
# first step after the release moved valid points by up to 0.12% at ss, -20 C.
HOLD_TOLERANCE = 0.01


def hold_parameter(node):
    """The deck's parameter that holds a node in the hold's .ic: v(x1.pg) -> at_x1_pg."""
    name = node.strip().lower()
    if not (name.startswith("v(") and name.endswith(")")) or len(name) < 4:
        raise MeasureError(f"{node!r} is not a node voltage v(...)")
    return "at_" + "".join(character if character.isalnum() else "_" for character in name[2:-1])


def deck_alters(deck):
    """The alter and altermod commands of the deck, which the hold's reset would undo. A deck that resets
    after one is refused, since the hold could not tell which are still in force."""
    alters = []
    for line in deck.splitlines():
        command = line.split()[:1]
        if command and command[0].lower() in ("alter", "altermod"):
            alters.append(line.strip())
        elif command and command[0].lower() == "reset" and alters:
            raise MeasureError(f"the deck resets after '{alters[-1]}', so the hold can't tell which alters hold")
    return alters


def hold_script(path, deck):
    """ngspice script that holds the last point of the temperature sweep at path: alterparam sets the .ic
    of each node voltage in the table to its value there, and a transient of HOLD_TIME from that .op, at
    the point's temperature and with the deck's alters made again, writes the table's currents to
    hold_NAME."""
    path = Path(path)
    table = read_table(path)
    temperature = column(table, "temp-sweep")[-1]
    nodes = [name for name in table if name.lower().startswith("v(")]
    currents = [name for name in table if name.lower().startswith("i(")]
    if not nodes:
        raise MeasureError(f"{path.name} holds no node voltage to hold")
    if not currents:
        raise MeasureError(f"{path.name} holds no current to watch")
    lines = ["*ng_script"]
    lines += [f"alterparam {hold_parameter(node)} = {table[node][-1]:.10g}" for node in nodes]
    lines += [
        "alterparam hold = 1",
        "reset",
        *deck_alters(deck),
        # after a .dc temp sweep, option temp left the transient at the deck's .temp; set temp takes
        f"set temp={temperature:.10g}",
        "save " + " ".join(currents),
        f"tran {HOLD_STEP:g} {HOLD_TIME:g} 0 {HOLD_STEP:g}",
        f"wrdata hold_{path.name} " + " ".join(currents),
        # in effect from the deck's next reset
        "alterparam hold = 0",
    ]
    return "\n".join(lines) + "\n"


def check_hold(point, held):
    """The last point of a dc table is an equilibrium: in a transient that starts from it, every current
    of the table stays within HOLD_TOLERANCE of its value there for HOLD_TIME."""
    times = column(held, "time")
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise MeasureError("the hold's times do not increase")
    if times[0] != 0 or not math.isclose(times[-1], HOLD_TIME, rel_tol=1e-3):
        raise MeasureError(f"the hold runs from {times[0]:g} to {times[-1] * 1e3:g} ms, "
                           f"not from 0 to {HOLD_TIME * 1e3:g} ms")
    currents = [name for name in point if name.lower().startswith("i(")]
    if not currents:
        raise MeasureError("the operating point holds no current")
    for name in currents:
        reference = float(point[name][-1])
        moved = float(np.max(np.abs(exact(held, name) - reference)))
        if not moved <= HOLD_TOLERANCE * abs(reference):
            share = moved / abs(reference) if reference else math.inf
            raise MeasureError(f"the operating point does not hold: {name} moves {share:.3%} from its "
                               f"{reference:.5g} A within {HOLD_TIME * 1e3:g} ms, more than {HOLD_TOLERANCE:.1%}")


def slope(temperatures, currents):
    """Least-squares slope of current against temperature, in A/K."""
    temperatures = np.asarray(temperatures, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if temperatures.size < 2 or temperatures.size != currents.size:
        raise MeasureError("a slope needs two or more points of temperature and current")
    if np.ptp(temperatures) == 0:
        raise MeasureError("a slope needs more than one temperature")
    return float(np.polyfit(temperatures, currents, 1)[0])


def settling_time(times, values, final, start=0.0, stop=math.inf):
    """Last time the waveform is outside 5% of final, counted from start; samples before start and
    after stop are dropped. None when the waveform ends outside the band or its end is more than 1%
    from final."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size != values.size:
        raise MeasureError("a settling time needs as many values as times")
    kept = (times >= start) & (times <= stop)
    times, values = times[kept], values[kept]
    if times.size < 2:
        raise MeasureError("a settling time needs a waveform of two or more points after its start")
    if final <= 0:
        raise MeasureError(f"final value {final:.4g} is not positive")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("waveform times do not increase")
    if not _close(values[-1], final, FINAL_TOLERANCE):
        return None
    outside = np.abs(values - final) > SETTLING_BAND * final
    if outside[-1]:
        return None
    if not outside.any():
        return max(times[0] - start, 0.0)
    last = int(np.nonzero(outside)[0][-1])
    # the crossing back into the band, between the last sample outside and the next one
    edge = final * (1 + SETTLING_BAND * np.sign(values[last] - final))
    t0, t1 = times[last], times[last + 1]
    v0, v1 = values[last], values[last + 1]
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return float(crossing - start)


def line_change_pct(supplies, currents, nominal=3.3):
    supplies = np.asarray(supplies, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if supplies.size < 2:
        raise MeasureError("line regulation needs two or more supplies")
    at_nominal = np.nonzero(np.isclose(supplies, nominal))[0]
    if at_nominal.size != 1:
        raise MeasureError(f"line regulation needs exactly one point at {nominal} V")
    reference = currents[at_nominal[0]]
    if reference <= 0:
        raise MeasureError("output current at the nominal supply is not positive")
    return float(100 * (currents.max() - currents.min()) / reference)


def integrated_rms(frequencies, spectrum):
    """rms of a noise density (unit/sqrt(Hz)) over its frequency span, trapezoidal in frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequencies.size < 2 or frequencies.size != spectrum.size:
        raise MeasureError("a noise integral needs a spectrum of two or more points")
    if np.any(np.diff(frequencies) <= 0) or np.any(spectrum < 0):
        raise MeasureError("noise spectrum is not increasing in frequency or has a negative density")
    power = spectrum ** 2
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequencies))))


# transistors of the netlist as run

CELL = "nabias"
KIT_MOS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str


def _statements(text):
    """Lines of a netlist in lower case, with continuations joined and comments dropped."""
    statements = []
    for line in text.splitlines():
        line = line.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise MeasureError("the netlist begins with a continuation line")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def subcircuits(text):
    """Ports and statements of each subcircuit. ngspice keeps the first of two definitions, and so do we."""
    found, inside = {}, None
    for statement in _statements(text):
        words = statement.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise MeasureError("a .subckt line names no subcircuit")
            if inside is not None:
                raise MeasureError(f"subcircuit {words[1]} starts inside {inside}")
            inside = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            body = []
            found.setdefault(inside, (ports, body))
        elif words[0] == ".ends":
            if inside is None:
                raise MeasureError(".ends outside a subcircuit")
            inside = None
        elif inside is not None:
            body.append(words)
    if inside is not None:
        raise MeasureError(f"subcircuit {inside} has no .ends")
    return found


def transistors(text, cell, instance):
    """Every kit MOS in the instance of cell, by ngspice's name for it, with its nets as named in cell.
    A net inside a subcircuit instance below is instance.net (xpm.a6), as ngspice names it."""
    cells = subcircuits(text)
    if cell not in cells:
        raise MeasureError(f"the netlist defines no subcircuit {cell}")
    found = []

    def walk(name, path, nets, parents):
        if name in parents:
            raise MeasureError(f"subcircuit {name} instantiates itself")
        ports, body = cells[name]
        local = {**nets, "0": "0"}
        for words in body:
            if not words[0].startswith("x"):
                continue
            nodes = []
            for word in words[1:]:
                if "=" in word or word == "params:":
                    break
                nodes.append(word)
            if len(nodes) < 2:
                raise MeasureError(f"{path}{words[0]} names no nodes and subcircuit")
            model, nodes = nodes[-1], [local.get(node, path + node) for node in nodes[:-1]]
            if model in KIT_MOS:
                if len(nodes) != 4:
                    raise MeasureError(f"{path}{words[0]} has {len(nodes)} nodes, not drain, gate, source and bulk")
                # each of the kit's MOS subcircuits holds one OSDI device, named N and the subcircuit's name
                found.append(Transistor(f"n.{instance}.{path}{words[0]}.n{model}", KIT_MOS[model], *nodes))
            elif model in cells:
                inner = cells[model][0]
                if len(inner) != len(nodes):
                    raise MeasureError(f"{path}{words[0]} has {len(nodes)} nodes for the {len(inner)} ports of {model}")
                walk(model, f"{path}{words[0]}.", dict(zip(inner, nodes)), parents | {name})

    walk(cell, "", {port: port for port in cells[cell][0]}, frozenset())
    if not found:
        raise MeasureError(f"{cell} holds no transistor of the kit")
    return found


def _run_file(folder, name, what):
    path = Path(folder) / name
    if not path.is_file():
        raise MeasureError(f"{name}, {what}, is missing")
    return path.read_text(errors="replace")


def read_cells(folder):
    return _run_file(folder, "cells.spice", "the netlist as run")


def read_deck(folder):
    return _run_file(folder, "run.sp", "the deck as run")


def probe(device, parameter):
    return f"@{device.name}[{parameter}]"


@dataclass(frozen=True)
class Rule:
    """Terminal nets by which a device is found: every one of on, none of off."""
    name: str
    kind: str
    on: tuple
    off: tuple = ()

    def matches(self, device):
        # drain and source on one net: a dummy, which carries no channel current
        if device.kind != self.kind or device.drain == device.source:
            return False
        return (all(getattr(device, terminal) == net for terminal, net in self.on)
                and not any(getattr(device, terminal) == net for terminal, net in self.off))


M18 = Rule("M18", "pmos", (("drain", "arm"),))
M1_1 = Rule("M1_1", "nmos", (("drain", "pc"), ("gate", "su")))
M21_1 = Rule("M21_1", "nmos", (("drain", "pc"), ("gate", "arm")))


def every(devices, rule):
    found = [device for device in devices if rule.matches(device)]
    if not found:
        raise MeasureError(f"no transistor is {rule.name}: {rule.kind} on {dict(rule.on)}")
    return found


def pick(devices, rule):
    found = every(devices, rule)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} transistors could be {rule.name}: {', '.join(device.name for device in found)}")
    return found[0]


def probe_script(text, parameters, instances):
    """ngspice script that sets the list probes to the parameters of every transistor in the instances."""
    names = [probe(device, parameter) for instance in instances for device in transistors(text, CELL, instance)
             for parameter in parameters]
    return "*ng_script\nset probes = ( " + " ".join(names) + " )\n"


# bench post steps

@dataclass(frozen=True)
class Conditions:
    temperature: float


def _operating_point(folder, name, sense="i(vsense)", supply="i(vdd)"):
    """The dc table at folder/name, once its last point has held, with the output and supply current there."""
    table = read_table(folder / name)
    check_hold(table, read_table(folder / f"hold_{name}"))
    iout = column(table, sense)[-1]
    if iout <= 0:
        raise MeasureError(f"output current {iout:.4g} A is not positive")
    return table, iout, -column(table, supply)[-1]


def _target(table, conditions):
    temperatures = column(table, "temp-sweep")
    wanted = conditions.temperature
    if not math.isclose(temperatures[-1], wanted, abs_tol=1e-6):
        raise MeasureError(f"the continuation ended at {temperatures[-1]} C, not at the run's {wanted} C")


def bench_dc(folder, conditions):
    table, iout, _ = _operating_point(folder, "dc.txt")
    _target(table, conditions)
    return {"iref_na": iout * 1e9}


def bench_supply(folder, conditions):
    table, _, idd = _operating_point(folder, "supply.txt")
    _target(table, conditions)
    return {"idd_na": idd * 1e9}


def bench_tempco(folder, conditions):
    temperatures, currents = [], []
    for name in ("tempco_cold.txt", "tempco_hot.txt"):
        table, _, _ = _operating_point(folder, name)
        temperatures += list(column(table, "temp-sweep"))
        currents += list(column(table, "i(vsense)"))
    if min(currents) <= 0:
        raise MeasureError(f"output current {min(currents):.4g} A is not positive")
    if min(temperatures) > -20 + 1e-6 or max(temperatures) < 85 - 1e-6:
        raise MeasureError("the temperature sweeps do not span -20 to 85 C")
    return {"slope_pa_per_k": slope(temperatures, currents) * 1e12}


def bench_line(folder, conditions):
    supplies, currents = [], []
    files = sorted(folder.glob("line_*"))
    if len(files) < 2:
        raise MeasureError("line regulation found fewer than two supply points")
    for path in files:
        table, iout, _ = _operating_point(folder, path.name)
        _target(table, conditions)
        try:
            supplies.append(float(path.name.split("_", 1)[1]))
        except ValueError:
            raise MeasureError(f"{path.name} does not name its supply") from None
        currents.append(iout)
    return {"iref_change_pct": line_change_pct(supplies, currents)}


def _settled(figures, missing):
    """The figures, or MissingFigure when any of them has no value."""
    if missing:
        raise MissingFigure(missing, figures)
    return figures


def bench_startup(folder, conditions):
    table, final, _ = _operating_point(folder, "startup_op.txt")
    _target(table, conditions)
    figures, missing = {}, {}
    for ramp in ("fast", "slow"):
        wave = read_table(folder / f"startup_{ramp}.txt")
        settle = settling_time(column(wave, "time"), column(wave, "i(vsense)"), final)
        if settle is None:
            missing[f"settle_{ramp}_ms"] = "the transient does not end within 1% of the .op"
        else:
            figures[f"settle_{ramp}_ms"] = settle * 1e3
    return _settled(figures, missing)


FINAL_TIME = 31e-3
STARTUP_NODES = ("v(x1.su)", "v(x1.rel)", "v(x1.arm)")


def final_state(times, currents, nodes, final):
    """Error of the output current against the .op (%) and the highest start-up node voltage (mV) at
    FINAL_TIME; nodes maps each start-up node to its waveform."""
    times = np.asarray(times, dtype=float)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise MeasureError("the final transient's times do not increase")
    if not math.isclose(times[-1], FINAL_TIME, rel_tol=1e-3):
        raise MeasureError(f"the final transient ends at {times[-1] * 1e3:.3f} ms, not at {FINAL_TIME * 1e3:g} ms")
    if final <= 0:
        raise MeasureError(f"final value {final:.4g} is not positive")
    if not nodes:
        raise MeasureError("the final transient names no start-up node")
    error = 100 * abs(float(currents[-1]) - final) / final
    left = max(abs(float(wave[-1])) for wave in nodes.values())
    return {"error_pct": error, "startup_node_mv": 1e3 * left}


def bench_final(folder, conditions):
    table, final, _ = _operating_point(folder, "final_op.txt")
    _target(table, conditions)
    wave = read_table(folder / "final.txt")
    nodes = {name: column(wave, name) for name in STARTUP_NODES}
    return final_state(column(wave, "time"), column(wave, "i(vsense)"), nodes, final)


# devices through whose drains the start-up draws current once the cell has settled
STARTUP_DRAINS = (M18, M1_1, M21_1)


def static_share(iout, drains):
    """The start-up's drain currents, summed whatever their sign, as a share of Iout (%)."""
    if iout <= 0:
        raise MeasureError(f"output current {iout:.4g} A is not positive")
    currents = [float(current) for current in drains]
    if not currents or not all(math.isfinite(current) for current in currents):
        raise MeasureError("the static bench needs a finite current for every start-up drain")
    return 100 * math.fsum(abs(current) for current in currents) / iout


def bench_static(folder, conditions):
    table, iout, _ = _operating_point(folder, "static.txt")
    _target(table, conditions)
    devices = transistors(read_cells(folder), CELL, "x1")
    drains = [exact(table, probe(pick(devices, rule), "ide"))[-1] for rule in STARTUP_DRAINS]
    share = static_share(iout, drains)
    return {"startup_pct": share, "startup_pa": 1e12 * share / 100 * iout}


# events of the disturb bench: (name, cell, start of the event, start of the settling count, end of its window)
DISTURBANCES = (
    ("dip_ms", 1, 7e-3, 7e-3, 13e-3),
    ("brownout_ms", 1, 13e-3, 18.01e-3, 24e-3),
    ("step_ms", 2, 7e-3, 7e-3, 24e-3),
)


def _value_at(times, values, time):
    return float(np.interp(time, times, values))


def bench_disturb(folder, conditions):
    finals = {}
    for cell, sense, supply in ((1, "i(vsense)", "i(vdd)"), (2, "i(vsense2)", "i(vstep)")):
        table, finals[cell], _ = _operating_point(folder, "disturb_op.txt", sense=sense, supply=supply)
        _target(table, conditions)
    low, before_step, _ = _operating_point(folder, "disturb_low.txt", sense="i(vsense2)", supply="i(vstep)")
    _target(low, conditions)

    wave = read_table(folder / "disturb.txt")
    times = column(wave, "time")
    currents = {1: column(wave, "i(vsense)"), 2: column(wave, "i(vsense2)")}
    figures, missing = {}, {}
    for name, cell, event, start, stop in DISTURBANCES:
        settled = before_step if name == "step_ms" else finals[cell]
        before = _value_at(times, currents[cell], event)
        if not _close(before, settled, FINAL_TOLERANCE):
            missing[name] = f"the cell carries {before:.4g} A before the event, not its .op of {settled:.4g} A within 1%"
            continue
        settle = settling_time(times, currents[cell], finals[cell], start=start, stop=stop)
        if settle is None:
            missing[name] = "the current does not end within 1% of the .op"
        else:
            figures[name] = settle * 1e3
    return _settled(figures, missing)


COLLAPSE_TIME = 6e-3
# the stimulus must take the loop below this share of its .op, or the restart proves nothing
COLLAPSE_DEPTH = 0.1


def restart_time(times, currents, final, event=COLLAPSE_TIME):
    """Seconds from the event until the current stays within 5% of final; None when it never does.
    Refuses a waveform whose current never fell below COLLAPSE_DEPTH of final after the event."""
    times = np.asarray(times, dtype=float)
    currents = np.asarray(currents, dtype=float)
    after = times >= event
    if not after.any():
        raise MeasureError(f"the collapse waveform ends before the event at {event * 1e3:g} ms")
    lowest = float(currents[after].min())
    if lowest > COLLAPSE_DEPTH * final:
        raise MeasureError(f"the loop did not collapse: the current stayed at {lowest / final:.1%} of its .op or more")
    return settling_time(times, currents, final, start=event)


def bench_collapse(folder, conditions):
    table, final, _ = _operating_point(folder, "collapse_op.txt")
    _target(table, conditions)
    wave = read_table(folder / "collapse.txt")
    times = column(wave, "time")
    restart = restart_time(times, column(wave, "i(vsense)"), final)
    if restart is None:
        return _settled({}, {"restart_s": f"the loop does not come back within 1% of the .op by {times[-1]:g} s"})
    return {"restart_s": restart}


BROWNOUT_RETURN = 13.01e-3


def bench_brownout(folder, conditions):
    table, final, _ = _operating_point(folder, "brownout_op.txt")
    _target(table, conditions)
    wave = read_table(folder / "brownout.txt")
    settle = settling_time(column(wave, "time"), column(wave, "i(vsense)"), final, start=BROWNOUT_RETURN)
    if settle is None:
        return _settled({}, {"settle_ms": "the transient does not end within 1% of the .op"})
    return {"settle_ms": settle * 1e3}


def bench_noise(folder, conditions):
    _, iout, _ = _operating_point(folder, "noise_op.txt")
    spectrum = read_table(folder / "noise.txt")
    rms = integrated_rms(column(spectrum, "frequency"), column(spectrum, "onoise_spectrum"))
    return {"inoise_pct": 100 * rms / iout}


def bench_compliance(folder, conditions):
    table = read_table(folder / "compliance.txt")
    low, high = band(column(table, "v-sweep"), column(table, "i(vout)"), 0.45)
    return {"vmin_v": low, "vmax_v": high}


BENCHES = {
    "dc": bench_dc,
    "supply": bench_supply,
    "tempco": bench_tempco,
    "line": bench_line,
    "startup": bench_startup,
    "brownout": bench_brownout,
    "final": bench_final,
    "static": bench_static,
    "disturb": bench_disturb,
    "collapse": bench_collapse,
    "noise": bench_noise,
    "compliance": bench_compliance,
}


def run(bench, folder, temperature=None):
    """Figures of one run folder. temperature defaults to signoff's SIGNOFF_TEMP. A figure without a
    value raises MissingFigure, which carries the others."""
    folder = Path(folder)
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench {bench!r}")
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError("run.log is missing")
    check_log(log.read_text(errors="replace"))
    if temperature is None:
        temperature = os.environ.get("SIGNOFF_TEMP", "nan")
    return BENCHES[bench](folder, Conditions(float(temperature)))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["probes"]:
        # ngspice's shell command turns commas into spaces
        return _write_script("probes", argv[1:], (2, None), "PARAMETER[+PARAMETER] INSTANCE...",
                             lambda parameters, *instances: probe_script(read_cells("."), parameters.split("+"),
                                                                         instances))
    if argv[:1] == ["hold"]:
        return _write_script("hold", argv[1:], (1, 1), "TABLE", lambda table: hold_script(table, read_deck(".")))
    if len(argv) != 1:
        print("usage: python3 -m inulay.bias.measure BENCH", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = run(argv[0], folder)
    except MeasureError as error:
        print(f"measure: {argv[0]} refused: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def _write_script(name, argv, counts, usage, make):
    """Writes the ngspice script NAME.cir that make(*argv) gives into the run folder, from inside the deck.
    counts holds the least and the most arguments, None for no most."""
    path = Path(f"{name}.cir")
    # a script left from an earlier run or point must not stand in for this one
    path.unlink(missing_ok=True)
    least, most = counts
    if len(argv) < least or (most is not None and len(argv) > most):
        print(f"usage: measure.py {name} {usage}", file=sys.stderr)
        return 2
    try:
        script = make(*argv)
    except MeasureError as error:
        print(f"measure: no {name}: {error}", file=sys.stderr)
        return 1
    path.write_text(script)
    return 0


if __name__ == "__main__":
    sys.exit(main())
