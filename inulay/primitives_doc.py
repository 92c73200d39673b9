"""Writes doc/primitives.rst, the mirror figures at each corner, from signoff's spec/values.csv."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

from inulay import cases, spec

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build" / "signoff" / "primitives" / "spec" / "values.csv"
DOC = ROOT / "doc" / "primitives.rst"
COMMAND = "signoff run signoff/primitives.toml -j 3"
ROWS = [("ratio", "Ratio error (%)"), ("iout", "Output current (uA)"), ("rout", "Output resistance (Mohm)"),
        ("vcomp", "Compliance (V)"), ("rout_hand", "Output resistance over the hand model"),
        ("f707_hand", "0.707 frequency over the hand model")]

HEAD = """Mirror primitives
=================

.. This file is written by ``python3 -m inulay.primitives_doc`` from build/signoff/primitives/spec/values.csv;
   edit the generator, not this file.

The mirror cases of ``tests/cases/mirrors.toml`` are the lab's reference set in MOS form: the simple mirror,
the mirror with cascode output (M3 on M2 only, its gate on BIAS), the cascode mirror and the Widlar mirror
(a kit rhigh resistor R1 in M2's source), with the wide-swing cascode beside them. Each case is measured
by its own signoff bench ``m_NAME``, which runs ``python3 -m inulay.mirrors mirror_NAME`` on the netlist
extracted from the cell's layout. The bench feeds the case's input current into IN, holds OUT at half the
supply for the ratio and the output current, sweeps OUT from 0 V to the supply for the load line and
drives it with a small AC voltage for the output resistance. The wide-swing cascode's bias diode takes
the input current at BIAS. The cascode output's BIAS is held by an ideal source at the voltage of a unit
of M1 under a unit of M3, both at M1's unit current, so M2's drain sits at M1's own voltage.

The hand model is built from the schematic's .op: 1/gds for a simple mirror, ro2 + roc + (gmc + gmbc) roc
ro2 with the cascode on OUT (M3 or M4), R + ro2 + (gm2 + gmb2) ro2 R for the Widlar with R from the
voltage across R1 and its current, and the output node's drain junction, overlap (with the input's
Miller term where the input node drives M2) and extracted wiring for the 0.707 frequency. On an
extracted netlist the .op reads the schematic's devices marked pre_layout=0, as the extracted ones are,
so that the kit's estimate of overlap and fringe is not counted beside the wiring. The limits of the ratio,
output current, output resistance and compliance rows follow from the case's parameters and ngspice fits
of single units of the kit's devices and of R1 (inulay/mirror_fits.csv), with a margin of 2 (5% on the
Widlar's current); tests/cases/mirrors.toml gives how. A figure outside its limit fails its row in
signoff.

The figures below come from ``{command}`` on commit {commit}, after extraction, with one column for each
corner of ``signoff/primitives.limits.toml`` ({conditions}).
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
        for number, record in enumerate(reader, start=2):
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path} line {number}: {record['value']!r} is not a number") from None
    return values


def limits(config):
    return spec.rows(config)


def corners(limits_file=None):
    return list(spec.corners(limits_file or cases.LIMITS))


def conditions(limits_file=None):
    """The corners' process, supply and temperature, as words."""
    return ", ".join(f"{name} at {corner['vdd']:g} V and {corner['temp']:g} C"
                     for name, corner in spec.corners(limits_file or cases.LIMITS).items())


def title(case):
    """The case's cell and sizes."""
    text = f"{cases.cell_name(case)}: {case['type'].replace('_', ' ')} {case['kind']}, {case['w']:g}/{case['l']:g} um"
    if "cascode_w" in case:
        text += f", cascode {case['cascode_w']:g}/{case['cascode_l']:g} um"
    text += f", {case['units_in']}:{case['units_out']}, {case['iin_ua']:g} uA"
    if case["type"] == "widlar":
        text += f", R1 {case['segments']} x {case['resistor_w']:g}/{case['resistor_l']:g} um"
    return text


def _git(root, *arguments):
    result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if result.returncode:
        raise ValueError(f"git {' '.join(arguments)} failed in {root}: {result.stderr.strip()}")
    return result.stdout


def commit(values_path, root=ROOT):
    """Short hash of HEAD, the commit whose signoff run made values_path. Refused when tracked files
    differ from HEAD (other than the doc itself), or when values_path is older than HEAD, since the run
    would then be of another tree."""
    changed = [line[3:] for line in _git(root, "status", "--porcelain", "--untracked-files=no").splitlines()
               if line[3:] != "doc/primitives.rst"]
    if changed:
        raise ValueError(f"the tree differs from HEAD in {', '.join(changed[:3])}; commit, run signoff and "
                         f"then write the doc")
    if Path(values_path).stat().st_mtime < int(_git(root, "log", "-1", "--format=%ct")):
        raise ValueError(f"{values_path} is older than HEAD; run signoff again")
    return _git(root, "rev-parse", "--short", "HEAD").strip()


def _limit(bounds):
    low, high = bounds
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def write(values, bounds, corner_names, command=COMMAND, stamp="(none)", conditions_text=None):
    missing = sorted(set(bounds) - {row for row, _ in values})
    if missing:
        raise KeyError(f"values.csv has no row {', '.join(missing[:5])}")
    lines = [HEAD.format(command=command, commit=stamp, conditions=conditions_text or conditions())]
    for case in cases.read(cases.MIRRORS):
        heading = title(case)
        lines += [heading, "-" * len(heading), "", f"Bench ``m_{case['name']}``.", "", ".. list-table::",
                  "   :header-rows: 1", "", "   * - Row", "     - Limit"] + [f"     - {corner}" for corner in corner_names]
        left_out = "ratio" if case["type"] in cases.CURRENT_SET_BY_RESISTOR else "iout"
        for row, label in ROWS:
            if row == left_out:
                continue
            name = f"{row}_{case['name']}"
            if name not in bounds:
                raise KeyError(f"signoff/primitives.toml has no row {name}")
            lines += [f"   * - {label}", f"     - {_limit(bounds[name])}"]
            for corner in corner_names:
                if (name, corner) not in values:
                    raise KeyError(f"values.csv has no {name} at {corner}")
                lines.append(f"     - {values[(name, corner)]:.4g}")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--out", type=Path, default=DOC)
    parser.add_argument("--command", default=COMMAND, help="the signoff command that made the values")
    arguments = parser.parse_args(argv)
    try:
        values = read_values(arguments.values)
        text = write(values, limits(cases.CONFIG), corners(), arguments.command, commit(arguments.values))
    except (OSError, ValueError, KeyError) as error:
        print(f"primitives_doc: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
