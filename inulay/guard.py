"""Guard rings: p+ tied to VSS around NMOS arrays, n+ in an n-well tied to VDD around PMOS arrays."""

import klayout.db as db

from inulay.devices import GRID, snap

ACTIV_HALF = 250
METAL_HALF = 150
CONTACT = 160
CONTACT_PITCH = 360
PSD_ENCLOSURE = 180
NWELL_ENCLOSURE = 620


def _band(outer_left, outer_bottom, outer_right, outer_top, half):
    outer = db.Region(db.Box(outer_left - half, outer_bottom - half, outer_right + half, outer_top + half))
    inner = db.Region(db.Box(outer_left + half, outer_bottom + half, outer_right - half, outer_top - half))
    return outer - inner


def _contacts(cell, layer, start, stop, fixed, horizontal):
    count = max(1, (stop - start) // CONTACT_PITCH + 1)
    step = (stop - start) / (count - 1) if count > 1 else 0
    for index in range(count):
        centre = start + snap(index * step)
        if horizontal:
            x, y = centre, fixed
        else:
            x, y = fixed, centre
        half = CONTACT // 2
        cell.shapes(layer).insert(db.Box(x - half, y - half, x + half, y + half))


class Ring:
    """A closed ring whose centre line lies on router grid lines."""

    def __init__(self, left, bottom, right, top, kind):
        for value in (left, bottom, right, top):
            if value % GRID:
                raise ValueError(f"ring centre line {value} nm is off the {GRID} nm grid")
        if right - left < 4 * GRID or top - bottom < 4 * GRID:
            raise ValueError("ring is too small to enclose a device")
        if kind not in ("p", "n"):
            raise ValueError(f"ring kind {kind!r} is neither p nor n")
        self.left, self.bottom, self.right, self.top = left, bottom, right, top
        self.kind = kind

    def outer_box(self):
        grow = ACTIV_HALF + (NWELL_ENCLOSURE if self.kind == "n" else PSD_ENCLOSURE)
        return db.Box(self.left - grow, self.bottom - grow, self.right + grow, self.top + grow)

    def nodes(self):
        """Grid nodes on the ring's Metal1, where a Via1 may land."""
        found = []
        for x in range(self.left, self.right + 1, GRID):
            found += [(x, self.bottom), (x, self.top)]
        for y in range(self.bottom + GRID, self.top, GRID):
            found += [(self.left, y), (self.right, y)]
        return found

    def draw(self, cell, library):
        index = library.index
        corners = (self.left, self.bottom, self.right, self.top)
        cell.shapes(index("Activ")).insert(_band(*corners, ACTIV_HALF))
        cell.shapes(index("Metal1")).insert(_band(*corners, METAL_HALF))
        contact = index("Cont")
        for y in (self.bottom, self.top):
            _contacts(cell, contact, self.left, self.right, y, True)
        for x in (self.left, self.right):
            _contacts(cell, contact, self.bottom + CONTACT_PITCH, self.top - CONTACT_PITCH, x, False)
        if self.kind == "p":
            cell.shapes(index("pSD")).insert(_band(*corners, ACTIV_HALF + PSD_ENCLOSURE))
        else:
            cell.shapes(index("NWell")).insert(self.outer_box())


def tie_row(cell, library, ring, y, right=None):
    """A straight tie from the ring's left side to its right side (or to right), centred on y, of the
    ring's kind."""
    index = library.index
    # a row that stops short of the ring gets a contact as near its free end as the ring's side has, and
    # its own implant around that end
    last, beyond = (ring.right - GRID, 0) if right is None else (right - ACTIV_HALF, PSD_ENCLOSURE)
    right = ring.right if right is None else right
    cell.shapes(index("Activ")).insert(db.Box(ring.left, y - ACTIV_HALF, right, y + ACTIV_HALF))
    cell.shapes(index("Metal1")).insert(db.Box(ring.left, y - METAL_HALF, right, y + METAL_HALF))
    _contacts(cell, index("Cont"), ring.left + GRID, last, y, True)
    if ring.kind == "p":
        grow = ACTIV_HALF + PSD_ENCLOSURE
        cell.shapes(index("pSD")).insert(db.Box(ring.left, y - grow, right + beyond, y + grow))
