"""Our own ngspice runs of the bias cell's benches, outside signoff: second methods, tests and the sizing study."""

import re
import shutil
import tomllib
from pathlib import Path

from inulay import kit as kitmodule
from inulay import netlist
from inulay.bias import measure, nabias
from inulay.sim import ngspice, spiceinit

ROOT = Path(__file__).resolve().parents[2]


def _signoff_options(path=ROOT / "signoff" / "nabias.toml"):
    # our own runs use the simulator options that signoff uses, from the one place that sets them
    with open(path, "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options")
    if not options:
        raise ValueError(f"{path} sets no [spice] options")
    return options


OPTIONS = _signoff_options()


def header(process="tt", cap="typ", temp=27, vdd=3.3, seed=None):
    """Models and conditions of one run; a seed selects the mismatch models and fixes their draw."""
    models = kitmodule.load().ngspice_models
    lines = [
        f".lib {models / 'cornerMOShv.lib'} mos_{process}{'_mismatch' if seed is not None else ''}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".options {OPTIONS}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def cells(size=None):
    return netlist.spice(nabias.circuit(size))


def given_cells(path):
    """A netlist of nabias in place of the schematic, and whether it is flat, as extraction writes it."""
    text = Path(path).read_text()
    names = [line.split()[1].lower() for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if "nabias" not in names:
        raise ValueError(f"{path} defines no subcircuit nabias")
    return text, len(names) == 1


def flat_names(body, instance="x1"):
    """Inner nets of the instance named as in a flat netlist, x1.xnc.y as x1.xnc_y."""
    pattern = re.compile(rf"\b{instance}\.(\w+(?:\.\w+)+)", re.IGNORECASE)
    return pattern.sub(lambda match: f"{instance}." + match.group(1).replace(".", "_"), body)


def run_deck(folder, body, size=None, netlist=None, **conditions):
    """Writes title, header, cells and body into folder/run.sp, runs ngspice there and returns the log.
    netlist is a file of nabias to run in place of the schematic."""
    folder = Path(folder)
    if netlist is None:
        text = cells(size)
    else:
        text, flat = given_cells(netlist)
        if flat:
            body = flat_names(body)
    # a run never reads the tables of an earlier one
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit(folder)
    # the post steps read the netlist as run from cells.spice, as signoff leaves it
    (folder / "cells.spice").write_text(text)
    title, _, rest = body.partition("\n")
    return ngspice(folder, title + "\n" + header(**conditions) + ".include cells.spice\n" + rest)


def run_bench(folder, bench, size=None, netlist=None, **conditions):
    """One bench deck of benches/ and its post step, as signoff would run them."""
    body = (ROOT / "benches" / f"{bench}.sp").read_text()
    run_deck(folder, body, size, netlist, **conditions)
    return measure.run(bench, folder, temperature=conditions.get("temp", 27))


SETTLED = """nabias settled: a supply ramp of 1 ms, then held until the output current no longer moves
X1 vdd 0 iout nabias
VDD vdd 0 DC {vdd} PWL(0 0 1m {vdd})
VSENSE iout load DC 0
XLOAD load load 0 0 sg13_hv_nmos w=3u l=6u ng=1 m=1
.options method=gear
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save i(vsense)
tran 20u 20m
wrdata settled.txt i(vsense)
.endc
.end
"""


def settled_current(folder, size=None, **conditions):
    run_deck(folder, SETTLED, size, **conditions)
    table = measure.read_table(Path(folder) / "settled.txt")
    current = measure.column(table, "i(vsense)")
    time = measure.column(table, "time")
    late = current[time >= 15e-3]
    return float(late[-1]), float(abs(late.max() - late.min()) / late[-1])
