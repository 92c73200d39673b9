"""Writes every cell's layout, schematic netlist and match spec into build/."""

import argparse
import json
import sys
from pathlib import Path

from inulay import netlist
from inulay.bias.cells import CELLS


def build_cell(name, folder):
    circuit_for, layout_for = CELLS[name]
    circuit = circuit_for()
    array = layout_for(circuit)
    cell = array.build(circuit.ports)

    for sub in ("gds", "netlist", "match"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    array.layout.write(str(folder / "gds" / f"{name}.gds"))
    (folder / "netlist" / f"{name}.spice").write_text(netlist.spice(circuit))
    (folder / "match" / f"{name}.json").write_text(json.dumps(array.match_spec(circuit.ports), indent=1) + "\n")
    box = cell.dbbox()
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {len(circuit.devices)} devices")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    parser.add_argument("--out", default="build")
    arguments = parser.parse_args(argv)
    for name in arguments.cells:
        if name not in CELLS:
            print(f"unknown cell {name}", file=sys.stderr)
            return 1
        build_cell(name, Path(arguments.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
