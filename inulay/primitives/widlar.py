"""Widlar current mirror: M1:M2 of a simple mirror, with a kit rhigh resistor R1 from M2's source to the rail."""

import klayout.db as db

from inulay import route
from inulay.devices import GRID, HALF_PAD, SNAP, ceil_grid
from inulay.netlist import Circuit, Mos, Resistor, in_cell
from inulay.primitives import common
from inulay.primitives.array import ArrayLayout, Block

MODEL = "rhigh"
# R1's segments keep this much more than their own W between them, and the resistor this much from
# the array's units. Both are our own choices, well above the kit's implant and SalBlock spacings.
SEGMENT_GAP = 1500
RESISTOR_GAP = 1500
SOURCE = "s2"


def widlar(kind, w, l, units_in, units_out, resistor_w, resistor_l, segments=1, name="mirror_widlar"):
    """M2's source sits on R1, whose body lies on the mirror's own well (the substrate or the n-well)."""
    supply = common.supply(name, kind)
    units_in = common.units(name, "M1", units_in)
    units_out = common.units(name, "M2", units_out)
    mirror = Circuit(name, ["IN", "OUT", supply],
                     title=f"{name}: {kind} Widlar mirror, {units_in}:{units_out}, {MODEL} in M2's source")
    with in_cell(name):
        mirror.devices = [
            Mos("M1", kind, "IN", "IN", supply, supply, w, l, units_in),
            Mos("M2", kind, "OUT", "IN", SOURCE, supply, w, l, units_out),
            Resistor("R1", SOURCE, supply, supply, resistor_w, resistor_l, segments, MODEL),
        ]
    return mirror


def segment_pitch(resistor):
    """Distance in nm between the segments of a resistor, on the router grid."""
    return ceil_grid(int(round(resistor.w * 1000)) + SEGMENT_GAP)


def free_ends(resistor):
    """Indices (segment, end) of the two pins that the kit's serial segments leave free. End 0 is the
    bottom pin (PLUS of the PCell), end 1 the top; the PCell joins tops after an even segment and bottoms
    after an odd one."""
    last = resistor.segments - 1
    return (0, 0), (last, 0 if last % 2 else 1)


class WidlarLayout(ArrayLayout):
    """M1 and M2 in one common-centroid block, R1 to their right inside the same ring."""

    def place(self, ties=False):
        super().place(ties)
        self._place_resistor()

    def tie_end(self, ring):
        """A tie row between the units stops short of R1. It is needed where R1 stands taller than two rows
        of units and so lifts the ring's top out of reach of the upper row."""
        return (self.resistor_left - RESISTOR_GAP // 2) // GRID * GRID

    def _place_resistor(self):
        resistor = self.circuit.device("R1")
        pitch = segment_pitch(resistor)
        variant = self.layout.create_cell(MODEL, self.library.pcells.name(), {
            "w": f"{resistor.w}u", "l": f"{resistor.l}u", "b": 0, "NumberOfSegments": resistor.segments,
            "SegmentConnection": "Serial", "SegmentSpacing": f"{pitch / 1000}u"})
        pins = sorted((shape.box for shape in variant.shapes(self.library.index("Metal1.pin")).each()),
                      key=lambda box: (box.left, box.bottom))
        if len(pins) != 2 * resistor.segments:
            raise ValueError(f"{self.circuit.name} R1: the {MODEL} PCell drew {len(pins)} pins for "
                             f"{resistor.segments} segment(s)")
        body = variant.bbox()
        array = self.cell.bbox()

        # the first bottom pin's centre on a router node, R1's body clear of the units and level with them
        first = pins[0]
        centre_x, centre_y = first.center().x, first.center().y
        node_x = ceil_grid(array.right + RESISTOR_GAP - body.left + centre_x)
        node_y = ceil_grid(array.bottom - body.bottom + centre_y)
        origin = (SNAP * round((node_x - centre_x) / SNAP), SNAP * round((node_y - centre_y) / SNAP))
        self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(*origin)))
        self.resistor_left = origin[0] + body.left

        self.resistor_pins = []
        for segment, end in free_ends(resistor):
            pin = pins[2 * segment + end].moved(*origin)
            node = (round(pin.center().x / GRID), round(pin.center().y / GRID))
            x, y = node[0] * GRID, node[1] * GRID
            if x - HALF_PAD < pin.left or x + HALF_PAD > pin.right:
                raise ValueError(f"{self.circuit.name} R1: a pin of {pin.width()} nm can't take a router pad")
            # the pad on the node and the pin as one Metal1 rectangle
            joined = db.Box(pin.left, min(pin.bottom, y - HALF_PAD), pin.right, max(pin.top, y + HALF_PAD))
            self.resistor_pins.append((node, joined))

    def _terminals(self):
        nets, terminals = super()._terminals()
        resistor = self.circuit.device("R1")
        for (node, metal), net in zip(self.resistor_pins, (resistor.plus, resistor.minus)):
            terminal = route.Terminal(net, [node], metal={node: [metal]}, name=f"R1.{net}")
            nets.setdefault(net, []).append(terminal)
            terminals.append(terminal)
        return nets, terminals


def layout(mirror, rows=1):
    """M1 and M2 in rows (1 or 2) of one common centroid, R1 beside them."""
    rows = common.order(mirror.name, common.counts(mirror, ["M1", "M2"]), rows)
    return WidlarLayout(mirror, [Block("mirror", ["M1", "M2"], "common_centroid", rows=rows)],
                        mirror.devices[0].b)
