"""LU.b of the kit's rule manual, which its KLayout deck leaves out: every N+ Activ outside an n-well
lies within 20 um of a p+ substrate tie."""

import sys

from inulay import kit as kit_module
from inulay.checks.common import CheckError, command_line, read_cell, region

RULE = "LU.b"
# the worst distance is found by bisection to this resolution
RESOLUTION_NM = 10


def _regions(gds_path, cell_name, kit):
    layout, cell = read_cell(gds_path, cell_name)
    activ, implant, well = (region(layout, cell, kit, name) for name in ("Activ", "pSD", "NWell"))
    gate, contact = region(layout, cell, kit, "GatPoly"), region(layout, cell, kit, "Cont")
    n_plus = (activ - implant - well).merged()
    ties = ((activ & implant) - well - gate).merged().interacting(contact)
    return n_plus, ties, layout.dbu


def worst_distance_um(n_plus, ties, limit_um, dbu=0.001):
    """Least growth of the ties that covers all N+, in um; None past twice the limit."""
    if ties.is_empty():
        return None
    low, high = 0, int(round(2 * limit_um / dbu))
    if not (n_plus - ties.sized(high)).is_empty():
        return None
    while high - low > RESOLUTION_NM:
        middle = (low + high) // 2
        if (n_plus - ties.sized(middle)).is_empty():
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
