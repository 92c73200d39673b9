"""What our checks on built layout share: their error, and reading one cell and its layers."""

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
