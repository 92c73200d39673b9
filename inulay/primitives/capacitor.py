"""MIM capacitor: the kit's cmim PCell with its own via stacks down to Metal3 pins PLUS (top plate) and MINUS."""

# The top plate leaves on a TopMetal1 strip and comes down through TopVia1 onto a Metal5 island clear of
# the bottom plate, which comes down from a Metal5 tab. Both stacks go on through Via4, Metal4 and Via3.

import klayout.db as db

from inulay.devices import GRID, Library, ceil_grid, new_layout
from inulay.netlist import Circuit, Mim, length_um, mim_range_um

# Our own sizes. The floor keeps the PCell's top plate at TM1.a or wider, which it is not below 1.64 um.
SMALLEST_UM = 3.0
ISLAND = 1000             # Metal5 under TopVia1, and the tab of the bottom plate
ISLAND_SPACE = 1000       # Metal5 island to the bottom plate, above Mn.f for a wide plate
PAD = 500                 # Metal4 and Metal3 around the stacked Via4 and Via3


def plate_range_um():
    """Plate sides from our floor up to the kit's largest square plate."""
    return SMALLEST_UM, mim_range_um()[1]


def circuit(w, l, name="capacitor"):
    w = length_um(f"{name} C1", "W", w, *plate_range_um())
    l = length_um(f"{name} C1", "L", l, *plate_range_um())
    cap = Circuit(name, ["PLUS", "MINUS"], title=f"{name}: cap_cmim of {w:g} x {l:g} um")
    cap.devices = [Mim("C1", "PLUS", "MINUS", w, l)]
    return cap


class CapacitorLayout:
    def __init__(self, cap, layout=None, library=None):
        self.circuit = cap
        self.layout = layout or new_layout()
        self.library = library or Library(self.layout)
        self.cell = self.layout.create_cell(cap.name)

    def _box(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        self.cell.shapes(self.library.index(layer)).insert(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))

    def _stack(self, x, y, port):
        """Via4, Metal4, Via3 and the Metal3 pin under a Metal5 shape at (x, y)."""
        via = self.library.kit.nm("Vn.a")
        self._box("Via4", x, y, via // 2)
        self._box("Metal4", x, y, PAD // 2)
        self._box("Via3", x, y, via // 2)
        self._box("Metal3", x, y, PAD // 2)
        self._box("Metal3.pin", x, y, PAD // 2)
        self.cell.shapes(self.library.index("Metal3.text")).insert(db.Text(port, db.Trans(x, y)))

    def build(self, ports=None):
        device = self.circuit.devices[0]
        rule = self.library.kit.nm
        top_strip, top_via, plate_margin = rule("TM1.a"), rule("TV1.a"), rule("Mim.c")
        w, l = int(round(device.w * 1000)), int(round(device.l * 1000))
        variant = self.layout.create_cell("cmim", self.library.pcells.name(), {"w": f"{device.w}u", "l": f"{device.l}u"})
        self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        plate_top = db.Region(variant.begin_shapes_rec(self.library.index("TopMetal1"))).bbox()
        # Both pins sit on router grid nodes of the cell, so the cap can be wired where it is placed.
        middle = (w // 2) // GRID * GRID
        tab_y = -ceil_grid(plate_margin + ISLAND // 2)
        self.pins = {device.plus: None, device.minus: None}

        # top plate: TopMetal1 strip out of the MIM, TopVia1 onto a Metal5 island
        island_y = ceil_grid(l + plate_margin + ISLAND_SPACE + ISLAND // 2)
        self.cell.shapes(self.library.index("TopMetal1")).insert(
            db.Box(middle - top_strip // 2, plate_top.top - top_strip, middle + top_strip // 2, island_y + top_strip // 2))
        self._box("TopVia1", middle, island_y, top_via // 2)
        self._box("Metal5", middle, island_y, ISLAND // 2)
        self._stack(middle, island_y, device.plus)
        self.pins[device.plus] = (middle // GRID, island_y // GRID)

        # bottom plate: a Metal5 tab below it
        self.cell.shapes(self.library.index("Metal5")).insert(
            db.Box(middle - ISLAND // 2, tab_y - ISLAND // 2, middle + ISLAND // 2, -plate_margin))
        self._stack(middle, tab_y, device.minus)
        self.pins[device.minus] = (middle // GRID, tab_y // GRID)
        return self.cell

    def match_spec(self, ports):
        devices = {device.name: {"plus": device.plus, "minus": device.minus} for device in self.circuit.devices}
        return {"cell": self.circuit.name, "devices": devices, "ports": list(ports), "groups": []}


def layout(cap):
    return CapacitorLayout(cap)
