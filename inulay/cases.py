"""Parameter sets of every generator in tests/cases, and the signoff configuration that lists them."""

import argparse
import random
import sys
import tomllib
from pathlib import Path

from inulay import mirror_bounds, netlist, spec
from inulay.bias import cells
from inulay.primitives import capacitor, matched, mirror, pair, ring, stack, widlar

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ARRAYS = CASES / "arrays.toml"
FILES = tuple(CASES / f"{name}.toml" for name in ("arrays", "rings", "mirrors", "pairs", "stacks", "matched",
                                                  "capacitors"))
MIRRORS = CASES / "mirrors.toml"
CONFIG = ROOT / "signoff" / "primitives.toml"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
KEYS = {"ncore": {"name", "cell", "w", "l", "cascode_w", "cascode_l", "units"},
        "pmirror": {"name", "cell", "w", "l", "cascode_w", "cascode_l", "units", "mr"}}
MIRROR_KEYS = {"simple": {"name", "type", "kind", "w", "l", "units_in", "units_out", "rows", "iin_ua"}}
MIRROR_KEYS["cascode"] = MIRROR_KEYS["simple"] | {"cascode_w", "cascode_l"}
MIRROR_KEYS["cascode_output"] = MIRROR_KEYS["cascode"]
MIRROR_KEYS["widlar"] = MIRROR_KEYS["simple"] | {"resistor_w", "resistor_l", "segments"}
MIRROR_KEYS["wide_swing"] = MIRROR_KEYS["cascode"] | {"bias_w", "bias_l", "bias_units"}
# table: (keys, cell name prefix); a table whose keys depend on a field maps that field's values
TABLES = {
    "ring": ({"name", "kind", "w", "l", "units"}, "guard_ring"),
    "mirror": (MIRROR_KEYS, "mirror"),
    "pair": ({"name", "kind", "w", "l", "units", "rows"}, "pair"),
    "stack": ({"name", "kind", "w", "unit_l", "units", "rows"}, "stack"),
    "matched": ({"name", "kind", "w", "l", "counts", "order", "rows"}, "matched"),
    "capacitor": ({"name", "w", "l"}, "capacitor"),
}
# cells whose devices form no matched group, so the centroid check has nothing to judge
UNMATCHED = {"ring", "stack", "capacitor"}
# cells without a guard ring
RINGLESS = {"capacitor"}


class CaseError(ValueError):
    pass


def _load(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise CaseError(f"cannot read {path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path} is not valid TOML: {error}") from None


def _keys(table, case, position, path):
    keys = TABLES[table][0]
    if isinstance(keys, dict):
        kind = case.get("type")
        if kind not in keys:
            raise CaseError(f"{table} {case.get('name', position)} of {path}: type {kind!r} is not one of "
                            f"{', '.join(keys)}")
        keys = keys[kind]
    if set(case) != keys:
        raise CaseError(f"{table} {case.get('name', position)} of {path}: keys {sorted(case)}, expected {sorted(keys)}")


def read(paths=FILES):
    """Every case of one file or of several. A case of a table other than [[array]] comes back with cell set
    to its table's name."""
    paths = [paths] if isinstance(paths, (str, Path)) else list(paths)
    entries = []
    for path in paths:
        data = _load(path)
        tables = {table: data.get(table, []) for table in ["array", *TABLES]}
        if not all(isinstance(found, list) for found in tables.values()) or not any(tables.values()):
            raise CaseError(f"{path} holds no [[array]] or [[{']], [['.join(TABLES)}]] case")
        for position, case in enumerate(tables.pop("array")):
            kind = case.get("cell")
            if kind not in KEYS:
                raise CaseError(f"case {position} of {path}: cell {kind!r} is neither ncore nor pmirror")
            if set(case) != KEYS[kind]:
                raise CaseError(f"case {case.get('name', position)}: keys {sorted(case)}, expected {sorted(KEYS[kind])}")
            entries.append(case)
        for table, found in tables.items():
            for position, case in enumerate(found):
                _keys(table, case, position, path)
                entries.append({**case, "cell": table})
    names = set()
    for case in entries:
        if cell_name(case) in names:
            raise CaseError(f"case {case['name']} is given twice (cell {cell_name(case)})")
        names.add(cell_name(case))
    return entries


def cell_name(case):
    prefix = TABLES[case["cell"]][1] if case["cell"] in TABLES else "array"
    return f"{prefix}_{case['name']}"


def circuit(case):
    name = cell_name(case)
    kind = case["cell"]
    if kind == "ring":
        return ring.circuit(case["kind"], case["w"], case["l"], case["units"], name=name)
    if kind == "mirror":
        sizes = {"w": case["w"], "l": case["l"], "units_in": case["units_in"], "units_out": case["units_out"],
                 "name": name}
        if case["type"] == "simple":
            return mirror.simple(case["kind"], **sizes)
        if case["type"] == "widlar":
            return widlar.widlar(case["kind"], resistor_w=case["resistor_w"], resistor_l=case["resistor_l"],
                                 segments=case["segments"], **sizes)
        sizes.update(cascode_w=case["cascode_w"], cascode_l=case["cascode_l"])
        if case["type"] == "cascode":
            return mirror.cascode(case["kind"], **sizes)
        if case["type"] == "cascode_output":
            return mirror.cascode_output(case["kind"], **sizes)
        return mirror.wide_swing(case["kind"], bias_w=case["bias_w"], bias_l=case["bias_l"],
                                 bias_units=case["bias_units"], **sizes)
    if kind == "pair":
        return pair.circuit(case["kind"], case["w"], case["l"], case["units"], name=name)
    if kind == "stack":
        return stack.circuit(case["kind"], case["w"], case["unit_l"], case["units"], name=name)
    if kind == "capacitor":
        return capacitor.circuit(case["w"], case["l"], name=name)
    if kind == "matched":
        return matched.circuit(case["kind"], case["w"], case["l"], case["counts"], name=name)
    sizes = (case["w"], case["l"], case["cascode_w"], case["cascode_l"], case["units"])
    if kind == "ncore":
        return cells.ncore_circuit(*sizes, name=name)
    return cells.pmirror_circuit(*sizes, case["mr"], name=name)


def layout(case, circuit):
    """The case's layout object, with its layout options (rows, order) where the generator takes them."""
    kind = case["cell"]
    if kind == "mirror" and case["type"] == "widlar":
        return widlar.layout(circuit, rows=case["rows"])
    if kind in ("mirror", "pair", "stack"):
        return {"mirror": mirror.layout, "pair": pair.layout, "stack": stack.layout}[kind](circuit, rows=case["rows"])
    if kind == "matched":
        return matched.layout(circuit, order=case["order"], rows=case["rows"])
    return {"ncore": cells.ncore_layout, "pmirror": cells.pmirror_layout, "ring": ring.layout,
            "capacitor": capacitor.layout}[kind](circuit)


HEAD = """# Every case of tests/cases (arrays, rings, mirrors, pairs, stacks, matched), one cell each,
# built by make into build/.
# Written by `python3 -m inulay.cases`; edit the cases, not this file.
include = "signoff/primitives.limits.toml"

[library]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
"""

# every cell's area, printed and gating nothing
SPEC = """
[[spec]]
name = "area_{cell}"
about = "Area of {cell}"
figure = "{cell}.area_um2"
unit = "um2"
stretch = true
"""


FAULTS = """
[[fault]]
name = "guard_ring_gap"
patch = "tests/faults/guard_ring_gap.patch"
build = "make build"
command = "make check"
says = "guard_ring: FAIL"

[[fault]]
name = "centroid_swap"
patch = "tests/faults/centroid_swap.patch"
build = "make build"
command = "python3 -m inulay.checks.centroid build/gds/{cell}.gds build/match/{cell}.json"
says = "centroid: FAIL"

# A mirror in triode passes its hand model but not the bound from its parameters. The NMOS wide-swing
# cases miss that bound without the fault (M2 below its knee), so the fault is judged on a PMOS one.
[[fault]]
name = "wide_swing_triode"
patch = "tests/faults/wide_swing_triode.patch"
build = "make build"
fails = "spec:rout_wide_p_large"
"""


# The mirror rows: the bench against the hand model within a band that a factor of 2 either way
# leaves, and bounds fitted from the case's own units before any bench runs.
HAND_BAND = (0.6, 1.6)
MIRROR_BENCH = """
[[bench]]
name = "{bench}"
command = "python3 -m inulay.mirrors {cell}"
cell = "{cell}"
# a cascode's output resistance reaches Tohm, which is right in Mohm
as_printed = ["rout_mohm", "rout_hand_mohm"]
"""
MIRROR_ROWS = [
    ("rout_hand", "rout_over_hand", "Output resistance from AC against the hand model", HAND_BAND, ""),
    ("f707_hand", "f707_over_hand", "0.707 frequency of the output resistance against the hand model", HAND_BAND, ""),
    ("ratio", "ratio_err_pct", "Ratio error against the requested ratio", (None, "ratio_err_pct"), "%"),
    ("rout", "rout_mohm", "Least output resistance", ("rout_mohm", None), "Mohm"),
    ("vcomp", "vcomp_v", "Greatest compliance voltage from the mirror's rail", (None, "vcomp_v"), "V"),
    ("iout", "iout_ua", "Output current against its fitted value", ("iout_ua_min", "iout_ua_max"), "uA"),
]
# R1 sets the Widlar's output current, so its current row stands in place of the ratio row
CURRENT_SET_BY_RESISTOR = {"widlar"}
SPICE = f"""
[spice]
options = "{mirror_bounds.SPICE_OPTIONS}"
"""


def _mirror_rows(case, corners, fits):
    bench = f"m_{case['name']}"
    cell = cell_name(case)
    bounds = mirror_bounds.limits(case, case["name"], corners, fits)
    text = MIRROR_BENCH.format(bench=bench, cell=cell)
    left_out = "ratio" if case["type"] in CURRENT_SET_BY_RESISTOR else "iout"
    for row, figure, about, (low, high), unit in MIRROR_ROWS:
        if row == left_out:
            continue
        lines = ["", "[[spec]]", f'name = "{row}_{case["name"]}"', f'about = "{about}, {cell}"',
                 f'figure = "{bench}.{figure}"']
        for key, bound in (("min", low), ("max", high)):
            if bound is not None:
                value = bounds[bound] if isinstance(bound, str) else bound
                lines.append(f"{key} = {value:.4g}")
        if unit:
            lines.append(f'unit = "{unit}"')
        text += "\n".join(lines) + "\n"
    return text


def config(cases, corners, fits):
    """The configuration's text; corners are those of signoff/primitives.limits.toml and fits the committed
    unit fits of the mirrors."""
    names = ", ".join(f'"{cell_name(case)}"' for case in cases)
    text = HEAD + f"cells = [{names}]\n" + SPICE
    text += "".join(SPEC.format(cell=cell_name(case)) for case in cases)
    text += "".join(_mirror_rows(case, corners, fits) for case in cases if case["cell"] == "mirror")
    # the swap is judged on the first common-centroid case
    first = next(case for case in cases if case["cell"] in KEYS)
    return text + FAULTS.format(cell=cell_name(first))


def draw(seed, count):
    """count cases of every generator drawn at random over the legal ranges, as TOML; a review's score,
    not a gate."""
    generator = random.Random(seed)

    def length(low=netlist.SMALLEST_UM, high=netlist.LONGEST_UM):
        steps = generator.randrange(int(round(low * 200)), int(round(high * 200)) + 1)
        return round(steps * 0.005, 3)

    def width():
        return length(netlist.SMALLEST_UM, netlist.WIDEST_UM)

    def counts(devices, rows, equal=False):
        """Unit counts that the common-centroid order takes: even in two rows, one odd at most in one."""
        low, high = 1, 16
        found = [generator.randint(low, high)] * devices if equal else [generator.randint(low, high) for _ in range(devices)]
        if rows == 2 or equal:
            found = [value + value % 2 if value < high else high for value in found]
        else:
            found = [found[0]] + [value + value % 2 if value < high else high for value in found[1:]]
        return found

    def fields(**values):
        lines = []
        for key, value in values.items():
            shown = f'"{value}"' if isinstance(value, str) else (f"[{', '.join(map(str, value))}]"
                                                                 if isinstance(value, list) else value)
            lines.append(f"{key} = {shown}")
        return lines

    tables = sorted(KEYS) + sorted(TABLES)
    blocks = []
    for index in range(count):
        table = generator.choice(tables)
        name = f"draw{seed}_{index}"
        kind = generator.choice(["nmos", "pmos"])
        rows = generator.choice([1, 2])
        if table in KEYS:
            lines = ["[[array]]"] + fields(name=name, cell=table, w=width(), l=length(), cascode_w=width(),
                                           cascode_l=length(),
                                           units=generator.randrange(cells.UNITS[0], cells.UNITS[1] + 1, 2))
            if table == "pmirror":
                lines += fields(mr=generator.randint(*cells.MR))
        elif table == "ring":
            lines = ["[[ring]]"] + fields(name=name, kind=generator.choice(sorted(ring.KINDS)), w=width(),
                                          l=length(), units=generator.randint(*ring.UNITS))
        elif table == "mirror":
            kind_of_mirror = generator.choice(sorted(MIRROR_KEYS))
            units_in, units_out = counts(2, rows)
            values = dict(name=name, type=kind_of_mirror, kind=kind, w=width(), l=length(), units_in=units_in,
                          units_out=units_out, rows=rows, iin_ua=round(generator.uniform(0.1, 10), 2))
            if kind_of_mirror in ("cascode", "cascode_output", "wide_swing"):
                values.update(cascode_w=width(), cascode_l=length())
            if kind_of_mirror == "widlar":
                values.update(resistor_w=length(*netlist.resistor_range_um(widlar.MODEL, "W")),
                              resistor_l=length(*netlist.resistor_range_um(widlar.MODEL, "L")),
                              segments=generator.randint(1, netlist.SEGMENTS_MOST))
            if kind_of_mirror == "wide_swing":
                values.update(bias_w=width(), bias_l=length(), bias_units=generator.randint(1, 4))
            lines = ["[[mirror]]"] + fields(**values)
        elif table == "capacitor":
            lines = ["[[capacitor]]"] + fields(name=name, w=length(*capacitor.plate_range_um()),
                                               l=length(*capacitor.plate_range_um()))
        elif table == "pair":
            lines = ["[[pair]]"] + fields(name=name, kind=kind, w=width(), l=length(),
                                          units=counts(2, rows, equal=True)[0], rows=rows)
        elif table == "stack":
            rows = generator.randint(1, 4)
            units = rows * generator.randint(2, 32 // rows)
            lines = ["[[stack]]"] + fields(name=name, kind=kind, w=width(), unit_l=length(), units=units, rows=rows)
        else:
            order = generator.choice(["common_centroid", "interdigitated"])
            if order == "interdigitated":
                units = generator.randint(1, 16)
                rows = rows if (2 * units) % rows == 0 else 1
                found = [units, units]
            else:
                found = counts(generator.randint(2, 4), rows)
            lines = ["[[matched]]"] + fields(name=name, kind=kind, w=width(), l=length(), counts=found, order=order,
                                             rows=rows)
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--check", action="store_true",
                        help="fail if signoff/primitives.toml or the mirrors' unit fits are out of date")
    action.add_argument("--fit", action="store_true",
                        help="run the mirrors' unit fits in ngspice, write them and then signoff/primitives.toml")
    action.add_argument("--names", action="store_true", help="print the cell name of every case")
    action.add_argument("--matched", action="store_true",
                        help="print the cell name of every case with matched devices (the arrays)")
    action.add_argument("--ringed", action="store_true", help="print the cell name of every case with a guard ring")
    action.add_argument("--draw", nargs=2, type=int, metavar=("SEED", "COUNT"),
                        help="print COUNT cases drawn at random over the legal ranges")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once for --fit")
    arguments = parser.parse_args(argv)
    if arguments.draw:
        print(draw(*arguments.draw), end="")
        return 0
    try:
        entries = read()
    except CaseError as error:
        print(f"cases: {error}", file=sys.stderr)
        return 1
    if arguments.names or arguments.matched or arguments.ringed:
        left_out = UNMATCHED if arguments.matched else RINGLESS if arguments.ringed else set()
        print(" ".join(cell_name(case) for case in entries if case["cell"] not in left_out))
        return 0
    try:
        corners = spec.corners(LIMITS)
        if arguments.fit:
            mirrors = [(case["name"], case) for case in entries if case["cell"] == "mirror"]
            mirror_bounds.write_fits(mirror_bounds.fit_all(mirrors, corners, jobs=arguments.jobs))
        text = config(entries, corners, mirror_bounds.read_fits())
    except (OSError, ValueError, mirror_bounds.FitError) as error:
        print(f"cases: {error}", file=sys.stderr)
        return 1
    if arguments.check:
        if not CONFIG.is_file() or CONFIG.read_text() != text:
            print(f"{CONFIG.relative_to(ROOT)} differs from the cases; run python3 -m inulay.cases", file=sys.stderr)
            return 1
        return 0
    CONFIG.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
