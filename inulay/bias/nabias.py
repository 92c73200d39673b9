"""The bias cell: a cascoded beta multiplier whose resistor is the triode stack M14, held by the diode stack M15."""

import tomllib
from pathlib import Path

from inulay import spec
from inulay.bias import cells
from inulay.netlist import UNITS_MOST, Circuit, Instance, Mim, Mos, SizeError, whole
from inulay.primitives.stack import stack

SIZING = Path(__file__).with_name("sizing.toml")
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "nabias.limits.toml"


def sizing(path=SIZING):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def limits(path=LIMITS):
    return spec.rows(path)


def subcells(size):
    core = cells.ncore_circuit(size["core"]["w"], size["core"]["l"], size["core"]["w"], size["core"]["l"],
                               size["core"]["units"])
    mirror = cells.pmirror_circuit(size["mirror"]["w"], size["mirror"]["l"], size["mirror"]["w"],
                                   size["mirror"]["l"], size["mirror"]["units"], size["mr"])
    return core, mirror


def stacks(size):
    """M14 and M15 as cells of their own, for their layout; the bias cell's schematic lists their units."""
    stack_size = size["stack"]
    return (cells.stack_circuit("nabias_m14", stack_size["w"], stack_size["unit_l"], stack_size["m14_units"]),
            cells.stack_circuit("nabias_m15", stack_size["w"], stack_size["unit_l"], stack_size["m15_units"]))


def circuit(size=None):
    size = size or sizing()
    core, mirror = subcells(size)
    bias = Circuit("nabias", ["VDD", "VSS", "IOUT"],
                   title=f"nabias: cascoded beta-multiplier bias cell, mr = {size['mr']}")
    bias.instances = [
        Instance("pm", mirror, ["pg", "pc", "nc", "g", "IOUT", "VDD"]),
        Instance("nc", core, ["nc", "x", "pc", "s", "VSS"]),
    ]
    stack_size = size["stack"]
    bias.devices += stack("M14", "nmos", "s", "g", "VSS", "VSS", stack_size["w"], stack_size["unit_l"],
                          stack_size["m14_units"])
    bias.devices += stack("M15", "nmos", "g", "g", "VSS", "VSS", stack_size["w"], stack_size["unit_l"],
                          stack_size["m15_units"])

    # M14's gate-to-channel capacitance couples every change of g into s, which the loop returns to g
    # through the mr branch, so g's slow pole sees that capacitance about mr times. C2 couples the same
    # change into x, the gate line of M3, so that M3's gate and source move together. Its bottom plate
    # (minus) sits on g, whose own capacitance makes the plate's parasitic negligible.
    if "coupling" in size:
        side = size["coupling"]["c2_side"]
        bias.devices.append(Mim("C2", "x", "g", side, side))

    # Start-up. C1 kicks su with the supply ramp, and M1 pulls the cascode gate line pc down, which
    # takes pg down through M9. Pulling pc rather than pg turns the cascodes on too, since pc would
    # otherwise follow VDD through their gate capacitance. M20 clamps su to a diode voltage, so M1
    # mirrors C1's charging current rather than pulling pc to the rail. The kick is released through
    # M16 and M17 in series, copies of the loop's M15 and M2 currents: both branches must carry
    # current, so charge left on g after a brown-out can't hold the start-up off.
    start = size["startup"]
    bias.devices.append(Mim("C1", "su", "VDD", start["c1_side"], start["c1_side"]))
    release = start.get("release", "g_and_x")
    if release == "g_and_x":
        bias.devices.append(Mos("M17", "nmos", "rel", "x", "VSS", "VSS", start["m17_w"], start["m17_l"],
                                start["m17_units"]))
        bias.devices += stack("M16", "nmos", "su", "g", "rel", "VSS", start["m16_w"], start["m16_l"],
                              start["m16_units"])
    elif release == "x":
        bias.devices.append(Mos("M17", "nmos", "su", "x", "VSS", "VSS", start["m17_w"], start["m17_l"],
                                start["m17_units"]))
    else:
        raise SizeError(f"M16, M17: release = {release!r}; it must be g_and_x or x")
    bias.devices += stack("M1", "nmos", "pc", "su", "VSS", "VSS", start["m1_w"], start["m1_l"],
                          start["m1_units"])
    # without M20 the kick ends only when the release pulls su down
    if whole("M20", "units", start["m20_units"], 0, UNITS_MOST, "0 leaves the diode out"):
        bias.devices += stack("M20", "nmos", "su", "su", "VSS", "VSS", start["m1_w"], start["m1_l"],
                              start["m20_units"])

    # An earlier start-up precharged g from the supply ramp through C3; the committed one has none.
    if "precharge" in size:
        side = size["precharge"]["c3_side"]
        bias.devices.append(Mim("C3", "VDD", "g", side, side))

    # Re-arm at DC. M18, off with its gate at VDD, charges node arm by its leakage (mostly gate-induced
    # drain leakage, fA at ss and -20 C, about 20 pA at ff and 85 C), so a loop that has collapsed gets pc
    # pulled by M21 without a supply ramp once arm has charged, which at fA takes tens of seconds or more.
    # M19 copies about 7% of the M2 current and holds arm at VSS while the loop runs, so the leakage wins
    # only once the loop current has fallen below about 14 times the leakage. M21 is long because its off
    # current at pc adds to the loop current and costs line regulation at ff and 85 C.
    arm = size["rearm"]
    bias.devices.append(Mos("M18", "pmos", "arm", "VDD", "VDD", "VDD", arm["m18_w"], arm["m18_l"], 1))
    bias.devices += stack("M19", "nmos", "arm", "x", "VSS", "VSS", arm["m19_w"], arm["m19_l"],
                          arm["m19_units"])
    bias.devices += stack("M21", "nmos", "pc", "arm", "VSS", "VSS", arm["m21_w"], arm["m21_l"],
                          arm["m21_units"])
    return bias
