"""Writes every cell's layout, schematic netlist and match spec into build/."""

import argparse
import json
import sys
from pathlib import Path

from inulay import cases, netlist
from inulay.bias import layout as bias_layout
from inulay.bias import nabias
from inulay.bias.cells import CELLS

PARTS = {"nabias_startup": (bias_layout.startup_circuit, bias_layout.startup_layout),
         "nabias_m18": (bias_layout.m18_circuit, bias_layout.m18_layout)}
TOP = "nabias"


def build_top(folder):
    """The bias cell from its placed sub-cells; its schematic names the sub-cells of the core and mirror."""
    top = bias_layout.BiasLayout()
    cell = top.build()
    for sub in ("gds", "netlist"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    top.write(folder / "gds" / f"{TOP}.gds")
    (folder / "netlist" / f"{TOP}.spice").write_text(netlist.spice(top.circuit, with_cells=False))
    box = cell.dbbox()
    print(f"{TOP}: {box.width():.2f} x {box.height():.2f} um, {len(top.circuit.devices)} devices "
          f"and {len(top.circuit.instances)} sub-cells")


def build_array(circuit, array, folder):
    cell = array.build(circuit.ports)
    for sub in ("gds", "netlist", "match"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    array.layout.write(str(folder / "gds" / f"{circuit.name}.gds"))
    (folder / "netlist" / f"{circuit.name}.spice").write_text(netlist.spice(circuit))
    (folder / "match" / f"{circuit.name}.json").write_text(json.dumps(array.match_spec(circuit.ports), indent=1) + "\n")
    box = cell.dbbox()
    print(f"{circuit.name}: {box.width():.2f} x {box.height():.2f} um, {len(circuit.devices)} devices")


def build_cell(name, folder):
    if name == TOP:
        return build_top(folder)
    if name in PARTS:
        make_circuit, make_layout = PARTS[name]
        circuit = make_circuit(nabias.circuit())
        return build_array(circuit, make_layout(circuit), folder)
    size = nabias.sizing()
    core, mirror = nabias.subcells(size)
    m14, m15 = nabias.stacks(size)
    circuit = {"nabias_ncore": core, "nabias_pmirror": mirror, "nabias_m14": m14, "nabias_m15": m15}[name]
    build_array(circuit, CELLS[name](circuit), folder)


def build_case(case, folder):
    circuit = cases.circuit(case)
    build_array(circuit, cases.layout(case, circuit), folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=sorted(CELLS) + sorted(PARTS) + [TOP])
    parser.add_argument("--out", default="build")
    parser.add_argument("--cases", type=Path, nargs="+", default=[],
                        help="also build every case of these files")
    arguments = parser.parse_args(argv)
    for name in arguments.cells:
        if name not in CELLS and name not in PARTS and name != TOP:
            print(f"unknown cell {name}", file=sys.stderr)
            return 1
    folder = Path(arguments.out)
    for name in arguments.cells:
        build_cell(name, folder)
    if arguments.cases:
        for case in cases.read(arguments.cases):
            build_case(case, folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
