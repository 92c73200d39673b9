"""What our checks on built layout share: their error, and reading one cell and its layers."""

import json
import sys
from pathlib import Path

import klayout.db as db


class CheckError(Exception):
    pass


def read_cell(gds_path, cell_name):
    """(layout, cell), or a CheckError that says what is missing or unreadable."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise CheckError(f"layout {gds_path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise CheckError(f"cannot read layout {gds_path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"cell {cell_name} is not in {gds_path.name}")
    return layout, cell


def region(layout, cell, kit, name):
    """All shapes of one kit layer below cell, merged; empty where the layout lacks the layer."""
    index = layout.find_layer(*kit.layer(name))
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def read_json(path, what="match spec"):
    """The parsed file, or a CheckError that names it."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise CheckError(f"cannot read {what} {path}: {error.strerror or error}") from None
    except ValueError as error:
        raise CheckError(f"{what} {path} is not valid JSON: {error}") from None


def command_line(argv, name, second, what, check):
    """python3 -m inulay.checks.NAME GDS SECOND: prints the line of check(GDS, SECOND), exits 1 unless it
    passed; what names SECOND in the line of a call without both."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(f"usage: python3 -m inulay.checks.{name} GDS {second}", file=sys.stderr)
        print(f"{name}: FAIL -: expected a GDS and {what}")
        return 1
    passed, line = check(*argv)
    print(line)
    return 0 if passed else 1
