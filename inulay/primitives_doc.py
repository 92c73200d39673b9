"""Writes doc/primitives.rst, the mirror figures at each corner, from signoff's spec/values.csv."""

import argparse
import csv
import sys
from pathlib import Path

from inulay import cases, spec

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build" / "signoff" / "primitives" / "spec" / "values.csv"
DOC = ROOT / "doc" / "primitives.rst"
CORNERS = ("tt", "ss", "ff")
ROWS = [("ratio", "Ratio error (%)"), ("rout", "Output resistance (Mohm)"), ("vcomp", "Compliance (V)"),
        ("rout_hand", "Output resistance over the hand model"), ("f707_hand", "0.707 frequency over the hand model")]

HEAD = """Mirror primitives
=================

.. This file is written by ``python3 -m inulay.primitives_doc`` from build/signoff/primitives/spec/values.csv;
   edit the generator, not this file.

Every mirror case of ``tests/cases/mirrors.toml`` is measured by ``python3 -m inulay.mirrors``, which
``signoff run signoff/primitives.toml`` calls at tt, ss and ff on the netlist extracted from each cell's
layout. The bench feeds the case's input current into IN, holds OUT at 1.65 V for the ratio, sweeps OUT
from 0 V to 3.3 V for the load line and drives it with a small AC voltage for the output resistance. The
hand model is built from the schematic's .op: 1/gds for a simple mirror, ro2 + ro4 + (gm4 + gmb4) ro4 ro2
for the cascodes, and the output node's drain junction, overlap (with the input's Miller term where the
input node drives M2) and extracted wiring for the 0.707 frequency. On an extracted netlist the .op reads
the schematic's devices marked pre_layout=0, as the extracted ones are, so that the kit's estimate of
overlap and fringe is not counted beside the wiring. The limits of the first three rows follow from the
parameters alone; tests/cases/mirrors.toml gives how.
"""


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run signoff run signoff/primitives.toml first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path} lacks the columns {sorted(missing)}")
        for record in reader:
            values[(record["row"], record["where"])] = float(record["value"])
    return values


def limits(config):
    return spec.rows(config)


def _limit(bounds):
    low, high = bounds
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def write(values, bounds):
    lines = [HEAD]
    for case in cases.read(cases.ROOT / "tests" / "cases" / "mirrors.toml"):
        cell = cases.cell_name(case)
        title = f"{cell}: {case['type'].replace('_', '-')} {case['kind']}, {case['w']:g}/{case['l']:g} um, " \
                f"{case['units_in']}:{case['units_out']}, {case['iin_ua']:g} uA"
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Row", "     - Limit"] + [f"     - {corner}" for corner in CORNERS]
        for row, label in ROWS:
            name = f"{row}_{case['name']}"
            if name not in bounds:
                raise KeyError(f"signoff/primitives.toml has no row {name}")
            lines += [f"   * - {label}", f"     - {_limit(bounds[name])}"]
            for corner in CORNERS:
                if (name, corner) not in values:
                    raise KeyError(f"values.csv has no {name} at {corner}")
                lines.append(f"     - {values[(name, corner)]:.4g}")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--out", type=Path, default=DOC)
    arguments = parser.parse_args(argv)
    try:
        text = write(read_values(arguments.values), limits(cases.CONFIG))
    except (OSError, ValueError, KeyError) as error:
        print(f"primitives_doc: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
