"""LU.b on built layout: every part of N+ Activ outside an n-well within reach of a p+ substrate tie."""

# The kit's deck runs LU.b on whole shapes: N+ that touches the ties grown by the reach passes, so a long
# strip with one end near a tie passes there. The rule asks for every part of the N+, which is what we
# measure here, so this check stays beside the deck.

import math
import sys

import klayout.db as db

from inulay import kit as kit_module
from inulay.checks.common import CheckError, command_line, read_cell, region

RULE = "LU.b"
# the worst distance is found by bisection to this resolution
RESOLUTION_NM = 10
DISC_POINTS = 256


def _regions(gds_path, cell_name, kit):
    layout, cell = read_cell(gds_path, cell_name)
    activ, implant, well, block = (region(layout, cell, kit, name)
                                   for name in ("Activ", "pSD", "NWell", "PWell.block"))
    gate, contact = region(layout, cell, kit, "GatPoly"), region(layout, cell, kit, "Cont")
    n_plus = (activ - implant - well).merged()
    ties = ((activ & implant) - well - block - gate).merged().interacting(contact)
    return n_plus, ties, layout.dbu


def _disc(radius):
    """A polygon inside the circle of radius (database units), with a vertex on each axis.

    The ties are grown by this disc, since sized() keeps square corners and would pass N+ diagonal
    to a tie's corner at up to 1.41 times the reach. Vertices are truncated towards the centre, so
    the growth never exceeds the radius and falls short of it by less than 5 nm at 40 um."""
    angles = (2 * math.pi * step / DISC_POINTS for step in range(DISC_POINTS))
    return db.Polygon([db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))) for angle in angles])


def _covered(n_plus, ties, radius):
    # Each tie plus the disc swept along its edges is the same growth as Region.minkowski_sum with
    # the disc, and about a hundred times faster in KLayout.
    disc, grown = _disc(radius), db.Region()
    for polygon in ties.each():
        grown.insert(polygon)
        for edge in polygon.each_edge():
            grown.insert(disc.minkowski_sum(edge, False))
    return (n_plus - grown).is_empty()


def worst_distance_um(n_plus, ties, limit_um, dbu=0.001):
    """Greatest distance from a point of N+ to the nearest tie, in um; None past twice the limit."""
    if ties.is_empty():
        return None
    low, high = 0, int(round(2 * limit_um / dbu))
    if not _covered(n_plus, ties, high):
        return None
    while high - low > RESOLUTION_NM:
        middle = (low + high) // 2
        if _covered(n_plus, ties, middle):
            high = middle
        else:
            low = middle
    return high * dbu


def check(gds_path, cell_name, kit=None):
    """(passed, line) for one cell."""
    try:
        kit = kit or kit_module.load()
        limit = kit.rule(RULE)
        n_plus, ties, dbu = _regions(gds_path, cell_name, kit)
    except (CheckError, kit_module.KitError) as error:
        return False, f"latchup: FAIL {cell_name}: {error}"
    if n_plus.is_empty():
        return True, f"latchup: N/A {cell_name}: no N+ Activ outside an n-well"
    worst = worst_distance_um(n_plus, ties, limit, dbu)
    if worst is None:
        return False, (f"latchup: FAIL {cell_name}: N+ Activ lies more than {2 * limit:g} um from "
                       "every p+ tie, or the cell has none")
    verdict = "PASS" if worst <= limit else "FAIL"
    return worst <= limit, f"latchup: {verdict} {cell_name}: {RULE} worst {worst:.2f} um, limit {limit:g} um"


def main(argv=None):
    return command_line(argv, "latchup", "CELL", "a cell name", check)


if __name__ == "__main__":
    sys.exit(main())
