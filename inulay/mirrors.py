"""Mirror bench and hand model: ratio or output current, load line, output resistance, its 0.707 frequency and
compliance."""

# signoff runs this once per mirror cell and corner on the netlist it hands over. The hand model reads the
# schematic's operating point, since device parameters keep their names only there.

import math
import os
import sys
from pathlib import Path

import numpy as np

from inulay import cases, sim
from inulay.mirror_bounds import operating_voltage
from inulay.primitives import widlar

ROOT = Path(__file__).resolve().parent.parent
AC_VOLTS = 5e-3
SWEEP_STEP = 0.005
# from far below the output pole of a Tohm cascode with some 40 fF (about 2 Hz)
FREQUENCIES = (1e-4, 1e11)
# the resistance at the first two frequencies must agree this well, or the sweep began above a pole
FLAT = 1e-3


class BenchError(RuntimeError):
    pass


def find_case(cell):
    for case in cases.read(cases.MIRRORS):
        if cases.cell_name(case) == cell:
            return case
    raise BenchError(f"{cell} is no mirror case of tests/cases/mirrors.toml")


def _replica(case, rail, model):
    """BIAS of the cascode output from a replica of the cascode mirror's input: a unit of M1 under a unit of
    M3, both diodes at M1's unit current, buffered by an ideal source. M2's drain then sits at M1's own
    voltage, as in the cascode mirror."""
    nmos = case["kind"] == "nmos"
    current = case["iin_ua"] * 1e-6 / case["units_in"]
    return [f"IREPLICA vdd replica_top DC {current:.6g}" if nmos else f"IREPLICA replica_top 0 DC {current:.6g}",
            f"XREPLICA3 replica_top replica_top replica_middle {rail} {model} w={case['cascode_w']:g}u "
            f"l={case['cascode_l']:g}u ng=1 m=1",
            f"XREPLICA1 replica_middle replica_middle {rail} {rail} {model} w={case['w']:g}u l={case['l']:g}u "
            f"ng=1 m=1",
            "EBIAS bias 0 replica_top 0 1"]


def _setup(case, vdd):
    """Instance line and sources: an NMOS mirror takes its input current from VDD, a PMOS one gives it to VSS."""
    cell = cases.cell_name(case)
    nmos = case["kind"] == "nmos"
    iin = case["iin_ua"] * 1e-6
    rail = "0" if nmos else "vdd"
    lines = [f"VDD vdd 0 {vdd}"]
    nodes = ["in", "out"]
    if case["type"] == "wide_swing":
        nodes.append("bias")
        lines.append(f"IBIAS vdd bias DC {iin}" if nmos else f"IBIAS bias 0 DC {iin}")
    if case["type"] == "cascode_output":
        nodes.append("bias")
        lines += _replica(case, rail, "sg13_hv_nmos" if nmos else "sg13_hv_pmos")
    lines.append(f"IIN vdd in DC {iin}" if nmos else f"IIN in 0 DC {iin}")
    lines.append(f"X1 {' '.join(nodes)} {rail} {cell}")
    return lines


def bench_deck(case, header, netlist, vdd):
    vop = operating_voltage(vdd)
    lines = ["mirror bench", f".include {header}", f".include {netlist}", *_setup(case, vdd),
             f"VOUT out 0 DC {vop} AC {AC_VOLTS}",
             ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "set numdgt=12",
             "op", "print i(vout) v(in)",
             f"dc VOUT 0 {vdd} {SWEEP_STEP}", "wrdata load.txt i(vout)",
             f"ac dec 20 {FREQUENCIES[0]:g} {FREQUENCIES[1]:g}", "wrdata ac.txt mag(i(vout))",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


PARAMETERS = ("gm", "gmb", "gds", "cdd", "cgdol", "cjd")
# the device on OUT of each type, and the one below it where there is one
TOP = {"simple": "m2", "widlar": "m2", "cascode_output": "m3", "cascode": "m4", "wide_swing": "m4"}


def hand_deck(case, header, schematic, vdd):
    """The schematic at the bench's operating point, printing what the hand model needs of each device."""
    vop = operating_voltage(vdd)
    model = "nsg13_hv_nmos" if case["kind"] == "nmos" else "nsg13_hv_pmos"
    devices = sorted({"m1", "m2", TOP[case["type"]]})
    probes = [f"@n.x1.x{device}.{model}[{name}]" for device in devices for name in PARAMETERS]
    if case["type"] == "widlar":
        probes += [f"v(x1.{widlar.SOURCE})", "i(vout)"]
    lines = ["mirror hand model", f".include {header}", f".include {schematic}", *_setup(case, vdd),
             f"VOUT out 0 DC {vop}", ".control", "set num_threads=1", "op", f"print {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _ngspice(folder, name, deck):
    """sim.ngspice, which fails on ngspice's exit code, and also on an error that ngspice prints and
    then carries on from."""
    log = sim.ngspice(folder, deck, error=BenchError, timeout=300, name=name)
    failed = [line for line in log.splitlines() if line.startswith(("Error", "doAnalyses"))
              or "Timestep too small" in line]
    if failed:
        raise BenchError(f"ngspice failed on {name}.sp in {folder}: {failed[0]}")
    return log


def printed(log, name):
    """The value of one 'name = value' line of an ngspice log."""
    for line in log.splitlines():
        key, sign, value = line.partition("=")
        if sign and key.strip() == name:
            return float(value.split()[0])
    raise BenchError(f"ngspice printed no {name}")


def output_resistance(frequencies, magnitudes, volts=AC_VOLTS):
    """(resistance at the lowest frequency in ohm, frequency where it falls to 0.707 of that in Hz or None)."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise BenchError("the AC sweep needs two or more rising frequencies")
    if np.any(magnitudes <= 0):
        raise BenchError("the AC current is zero at some frequency")
    resistance = volts / magnitudes
    if abs(resistance[1] / resistance[0] - 1) > FLAT:
        raise BenchError(f"the output resistance still moves at {frequencies[0]:g} Hz; start the sweep lower")
    corner = resistance[0] / math.sqrt(2)
    below = np.nonzero(resistance <= corner)[0]
    if below.size == 0:
        return float(resistance[0]), None
    index = int(below[0])
    if index == 0:
        raise BenchError("the output resistance is already below 0.707 of itself at the first frequency")
    # log-log interpolation between the two points around the crossing
    f0, f1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
    r0, r1 = math.log(resistance[index - 1]), math.log(resistance[index])
    fraction = (math.log(corner) - r0) / (r1 - r0)
    return float(resistance[0]), float(math.exp(f0 + fraction * (f1 - f0)))


def compliance(volts, currents, vop, rail_at_zero):
    """Distance from the mirror's own rail (VSS where rail_at_zero, else VDD at the sweep's end) to the
    edge of the current's band around vop on that rail's side."""
    low, high = sim.band(volts, currents, vop)
    return low if rail_at_zero else float(volts[-1]) - high


def source_resistance(case, log, vdd):
    """R1 of a Widlar mirror in ohm, from the voltage across it and the output current at the .op."""
    rail = 0.0 if case["kind"] == "nmos" else vdd
    current = abs(printed(log, "i(vout)"))
    if current <= 0:
        raise BenchError("the Widlar's output current is zero at the operating point")
    return abs(printed(log, f"v(x1.{widlar.SOURCE})") - rail) / current


def hand_model(case, log, wiring=None, vdd=None):
    """Output resistance (ohm) and 0.707 frequency (Hz) from the schematic's operating point, with the
    extracted capacitance from OUT to other nets (wiring, by net) where there is one."""
    model = "nsg13_hv_nmos" if case["kind"] == "nmos" else "nsg13_hv_pmos"

    def value(device, name):
        return printed(log, f"@n.x1.x{device}.{model}[{name}]")

    ro2 = 1 / value("m2", "gds")
    top = TOP[case["type"]]
    gain2 = value("m2", "gm")
    if case["type"] == "simple":
        resistance = ro2
    elif case["type"] == "widlar":
        # R1 in M2's source: the cascode's form with R1 below M2
        degeneration = source_resistance(case, log, vdd)
        resistance = degeneration + ro2 + (gain2 + value("m2", "gmb")) * ro2 * degeneration
        gain2 /= 1 + (gain2 + value("m2", "gmb")) * degeneration
    else:
        ro4 = 1 / value(top, "gds")
        resistance = ro2 + ro4 + (value(top, "gm") + value(top, "gmb")) * ro4 * ro2
    # The output device's gate-drain overlap feeds the input node. Where that node drives M2's gate
    # through M1's 1/gm1 (simple, Widlar and cascode), M2 returns gm2/gm1 times the current, less by the
    # Widlar's degeneration; the other cascodes' gates sit on BIAS and return next to nothing.
    miller = 1.0 if case["type"] in ("wide_swing", "cascode_output") else 1 + gain2 / value("m1", "gm")
    capacitance = abs(value(top, "cdd")) + value(top, "cjd") + value(top, "cgdol") * miller
    for net, farad in (wiring or {}).items():
        capacitance += farad * (miller if net == "IN" else 1.0)
    return resistance, 1 / (2 * math.pi * resistance * capacitance)


def coupling(netlist, net="OUT"):
    """Capacitance (F) from net to each other net in an extracted netlist's C lines; empty for a schematic."""
    found = {}
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0][:1].upper() == "C":
            continue
        ends = [fields[1].upper(), fields[2].upper()]
        if net not in ends or ends[0] == ends[1]:
            continue
        other = ends[1] if ends[0] == net else ends[0]
        found[other] = found.get(other, 0.0) + _farad(fields[3])
    return found


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def _farad(text):
    text = text.lower().split("=")[-1]
    try:
        return float(text)
    except ValueError:
        pass
    for suffix, scale in SUFFIXES.items():
        if text.endswith(suffix):
            return float(text[:-1]) * scale
    raise BenchError(f"cannot read the capacitance {text!r}")


def laid_out(schematic, netlist, folder):
    """The schematic as the hand model must read it for netlist. An extracted netlist marks its devices
    pre_layout=0, which drops the kit's estimate of overlap and fringe that the wiring now stands for, so
    the schematic's devices take the same mark."""
    if "pre_layout=0" not in Path(netlist).read_text():
        return schematic
    lines = [line + " pre_layout=0" if line.startswith("X") and " sg13_hv_" in line else line
             for line in Path(schematic).read_text().splitlines()]
    marked = Path(folder) / "schematic_laid_out.spice"
    marked.write_text("\n".join(lines) + "\n")
    return marked


def run(cell, header, netlist, vdd, folder):
    case = find_case(cell)
    folder = Path(folder)
    schematic = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not schematic.is_file():
        raise BenchError(f"the schematic {schematic} is missing; run make build")
    schematic = laid_out(schematic, netlist, folder)
    log = _ngspice(folder, "bench", bench_deck(case, header, netlist, vdd))
    iout = abs(printed(log, "i(vout)"))
    ratio = iout / (case["iin_ua"] * 1e-6)
    wanted = case["units_out"] / case["units_in"]
    load = sim.read_table(folder / "load.txt")
    volts = sim.column(load, "v-sweep")
    comply = compliance(volts, sim.column(load, "i(vout)"), operating_voltage(vdd), case["kind"] == "nmos")
    wave = sim.read_table(folder / "ac.txt")
    rout, corner = output_resistance(sim.column(wave, "frequency"), sim.column(wave, "mag(i(vout))"))
    hand_rout, hand_corner = hand_model(case, _ngspice(folder, "hand", hand_deck(case, header, schematic, vdd)),
                                        coupling(netlist), vdd)
    if corner is None:
        raise BenchError(f"the output resistance does not fall to 0.707 of itself below {FREQUENCIES[1]:g} Hz")
    figures = {"iout_ua": iout * 1e6}
    # R1 sets the Widlar's current, so it has no ratio to miss
    if case["type"] != "widlar":
        figures["ratio_err_pct"] = 100 * abs(ratio / wanted - 1)
    figures.update({"rout_mohm": rout / 1e6, "rout_hand_mohm": hand_rout / 1e6, "rout_over_hand": rout / hand_rout,
                    "vcomp_v": comply, "f707_khz": corner / 1e3, "f707_hand_khz": hand_corner / 1e3,
                    "f707_over_hand": corner / hand_corner})
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m inulay.mirrors CELL (signoff sets SIGNOFF_HEADER, _NETLIST, _VDD and _DIR)",
              file=sys.stderr)
        return 2
    try:
        environment = {key: os.environ[f"SIGNOFF_{key}"] for key in ("HEADER", "NETLIST", "VDD", "DIR")}
        figures = run(argv[0], environment["HEADER"], environment["NETLIST"], float(environment["VDD"]),
                      environment["DIR"])
    except KeyError as error:
        print(f"mirrors: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (BenchError, sim.MeasureError, OSError, ValueError) as error:
        print(f"mirrors: {error}", file=sys.stderr)
        return 1
    sim.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
