"""Writes every cell's layout, schematic netlist and match spec into build/."""

import argparse
import json
import sys
from pathlib import Path

from inulay import cases, netlist
from inulay.bias import nabias
from inulay.bias.cells import CELLS

# cells with a schematic only, until their layout is drawn
SCHEMATIC_ONLY = {"nabias": nabias.circuit}


def build_schematic(name, folder):
    circuit = SCHEMATIC_ONLY[name]()
    (folder / "netlist").mkdir(parents=True, exist_ok=True)
    (folder / "netlist" / f"{name}.spice").write_text(netlist.spice(circuit, with_cells=False))
    print(f"{name}: schematic only, {len(circuit.devices)} devices and {len(circuit.instances)} sub-cells")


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
    if name in SCHEMATIC_ONLY:
        return build_schematic(name, folder)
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
    parser.add_argument("cells", nargs="*", default=sorted(CELLS) + sorted(SCHEMATIC_ONLY))
    parser.add_argument("--out", default="build")
    parser.add_argument("--cases", type=Path, nargs="+", default=[],
                        help="also build every array and ring case of these files")
    arguments = parser.parse_args(argv)
    for name in arguments.cells:
        if name not in CELLS and name not in SCHEMATIC_ONLY:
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
