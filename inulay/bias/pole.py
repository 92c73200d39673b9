"""The slow pole of node g, from a small current into g, as an AC admittance and as a step response."""

import argparse
import copy
import math
import sys
from pathlib import Path

import numpy as np

from inulay.bias import measure
from inulay.bias import nabias, sim

NODESET = """.nodeset v(x1.pg)={vdd-0.53} v(x1.pc)={vdd-1.29} v(x1.nc)=0.96 v(x1.x)=0.42 v(x1.g)=0.89 v(x1.s)=0.018
+ v(x1.su)=0 v(x1.rel)=0 v(x1.arm)=0 v(x1.xnc.y)=0.42 v(x1.xpm.a6)={vdd-0.53} v(x1.xpm.a10)={vdd-0.53} v(x1.xpm.a12)={vdd-0.53}
"""

ADMITTANCE = """nabias pole: admittance of node g, from an AC current into g
X1 vdd 0 iout nabias
VDD vdd 0 DC {vdd}
VSENSE iout load DC 0
XLOAD load load 0 0 sg13_hv_nmos w=3u l=6u ng=1 m=1
IG 0 x1.g DC 0 AC 1
""" + NODESET + """.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
wrdata op.txt i(vsense)
ac lin 2 10 100
wrdata admittance.txt real(1/v(x1.g)) imag(1/v(x1.g))
.endc
.end
"""

STEP = """nabias pole: step of STEP_NA nA into node g at 1 ms
X1 vdd 0 iout nabias
VDD vdd 0 DC {vdd}
VSENSE iout load DC 0
XLOAD load load 0 0 sg13_hv_nmos w=3u l=6u ng=1 m=1
IG 0 x1.g DC 0 PWL(0 0 1m 0 1.001m STEP_NAn)
""" + NODESET + """.options method=gear
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 5u 8m
wrdata step.txt v(x1.g)
.endc
.end
"""


class PoleError(RuntimeError):
    pass


def _column(path, name):
    try:
        table = measure.read_table(path)
    except measure.MeasureError as error:
        raise PoleError(str(error)) from error
    if name not in table or len(table[name]) == 0:
        raise PoleError(f"{path} has no column {name}")
    return np.asarray(table[name], dtype=float)


def admittance(folder, size=None, **conditions):
    """Conductance (nS), capacitance (pF) and time constant (ms) that the loop shows at node g at 100 Hz."""
    folder = Path(folder)
    sim.run_deck(folder, ADMITTANCE, size, **conditions)
    iref = _column(folder / "op.txt", "i(vsense)")[-1]
    if not 1e-9 < iref < 1e-8:
        raise PoleError(f"operating point at {iref:.3g} A, not the running loop")
    frequency = _column(folder / "admittance.txt", "frequency")
    conductance = _column(folder / "admittance.txt", "real(1/v(x1.g))")
    susceptance = _column(folder / "admittance.txt", "imag(1/v(x1.g))")
    capacitance = susceptance[-1] / (2 * math.pi * frequency[-1])
    if conductance[0] <= 0 or capacitance <= 0:
        raise PoleError(f"admittance {conductance[0]:.3g} S, {capacitance:.3g} F is not a pole")
    return {"conductance_ns": conductance[0] * 1e9, "capacitance_pf": capacitance * 1e12,
            "tau_ms": capacitance / conductance[0] * 1e3}


def step_tau_ms(folder, size=None, step_na=0.05, **conditions):
    """Time constant of g's response to a small current step, from the time to 63% of its final change."""
    folder = Path(folder)
    sim.run_deck(folder, STEP.replace("STEP_NA", f"{step_na:g}"), size, **conditions)
    time = _column(folder / "step.txt", "time")
    gate = _column(folder / "step.txt", "v(x1.g)")
    before = np.interp(1e-3, time, gate)
    after = gate[-1]
    change = after - before
    if abs(change) < 1e-5 or np.ptp(gate[time < 1e-3]) > 0.1 * abs(change):
        raise PoleError(f"node g moved {change:.3g} V on the step, or was not settled before it")
    if abs(np.interp(time[-1] - 0.5e-3, time, gate) - after) > 0.02 * abs(change):
        raise PoleError("node g still moves at the end of the step run")
    crossed = np.nonzero((time >= 1e-3) & ((gate - before) / change >= 1 - math.exp(-1)))[0]
    if len(crossed) == 0:
        raise PoleError("node g never reaches 63% of its change")
    return (time[crossed[0]] - 1e-3) * 1e3


def physical_capacitance_pf(size=None, saturation_ff_per_um2=3.125, triode_ff_per_um2=4.114):
    """Gate capacitance of the two stacks on g: M15 in saturation and M14 in triode.

    The values per um2 are those of one 3/10 um unit in an AC run at 0.95 V on the gate, with the
    drain at 0.95 V and at 0 V (``python3 -m inulay.bias.pole --unit``).
    """
    stack = (size or nabias.sizing())["stack"]
    area15 = stack["w"] * stack["unit_l"] * stack["m15_units"]
    area14 = stack["w"] * stack["unit_l"] * stack["m14_units"]
    return (area15 * saturation_ff_per_um2 + area14 * triode_ff_per_um2) / 1000


UNIT = """nabias pole: gate capacitance of one 3/10 um stack unit
VG g 0 DC 0.95 AC 1
VD d 0 DC DRAIN
XM d g 0 0 sg13_hv_nmos w=3u l=10u ng=1 m=1
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 1 100 100
wrdata unit.txt imag(i(vg))
.endc
.end
"""


def unit_capacitance_ff_per_um2(folder, drain):
    folder = Path(folder)
    sim.run_deck(folder, UNIT.replace("DRAIN", f"{drain:g}"), None)
    susceptance = _column(folder / "unit.txt", "imag(i(vg))")[-1]
    return abs(susceptance) / (2 * math.pi * 100) / 30 * 1e15


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--unit", action="store_true", help="gate capacitance of one stack unit instead")
    parser.add_argument("--point", action="append", default=[],
                        help="MR:M15:M14[:C2] in place of the committed sizing, repeatable")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        if arguments.unit:
            for name, drain in (("saturation", 0.95), ("triode", 0.0)):
                print(f"{name}_ff_per_um2 = {unit_capacitance_ff_per_um2(folder / name, drain):.3f}")
            return 0
        points = [(point, _point(point)) for point in arguments.point] or [("committed", nabias.sizing())]
        for index, (name, size) in enumerate(points):
            result = admittance(folder / f"{index:02d}", size, process=arguments.process, temp=arguments.temp)
            print(f"{name}: physical_capacitance_pf = {physical_capacitance_pf(size):.2f} "
                  + " ".join(f"{key} = {value:.4g}" for key, value in result.items()))
    except (PoleError, RuntimeError, ValueError) as error:
        print(f"pole: {error}", file=sys.stderr)
        return 1
    return 0


def _point(text):
    fields = text.split(":")
    if len(fields) not in (3, 4):
        raise ValueError(f"point {text!r} is not MR:M15:M14[:C2]")
    size = copy.deepcopy(nabias.sizing())
    size["mr"] = int(fields[0])
    size["stack"]["m15_units"] = int(fields[1])
    size["stack"]["m14_units"] = int(fields[2])
    size.pop("coupling", None)
    if len(fields) == 4:
        size["coupling"] = {"c2_side": float(fields[3])}
    return size


if __name__ == "__main__":
    sys.exit(main())
