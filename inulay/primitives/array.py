"""Matched arrays of equal units: placed in order with dummies, ringed, routed and labelled."""

from dataclasses import dataclass

import klayout.db as db

from inulay import placement, route
from inulay.devices import GRID, HALF_PAD, Library, ceil_grid, new_layout
from inulay.guard import ACTIV_HALF, Ring, tie_row
from inulay.netlist import Mos

ARRAY_GAP = GRID
RING_MARGIN = 750
PORT_OFFSET = 3 * GRID
ROUTER_MARGIN = 3
# of the reach that LU.a and LU.b allow from Activ to a tie, we keep this in hand
TIE_MARGIN = 2000
# A tie row sits this far above the node row of the unit below it, and the unit above keeps its
# W plus this from that node row, which holds pSD.d, pSD over poly and Metal1 space for either kind.
TIE_ROW_OFFSET = 2 * GRID
TIE_ROW_SPACING = 2300


@dataclass
class Block:
    """One matched array: its devices share a unit size and are placed in one order."""

    name: str
    devices: list
    kind: str = "common_centroid"
    rows: int = 1
    dummies: bool = True
    # a block of devices in series (a stack) is placed in order but matches nothing
    matched: bool = True


def _orders(block, counts):
    if block.kind == "common_centroid":
        return placement.common_centroid_2d(counts, block.rows)
    if block.kind == "interdigitated":
        return placement.in_rows(placement.interdigitated(counts), block.rows)
    raise ValueError(f"{block.name}: unknown order {block.kind!r}")


class ArrayLayout:
    def __init__(self, circuit, blocks, supply, layout=None, library=None):
        self.circuit = circuit
        self.blocks = blocks
        self.supply = supply
        self.layout = layout or new_layout()
        self.library = library or Library(self.layout)
        self.cell = self.layout.create_cell(circuit.name)
        self.placed = []
        self.groups = []

    def _unit_for(self, block):
        devices = [self.circuit.device(name) for name in block.devices]
        sizes = {(device.kind, device.w, device.l) for device in devices}
        if len(sizes) != 1:
            raise ValueError(f"{block.name}: devices {block.devices} differ in kind or size")
        kind, w, l = sizes.pop()
        for device in devices:
            if device.b != self.supply:
                raise ValueError(f"{device.name}: bulk {device.b} is not the ring's net {self.supply}")
        return kind, self.library.mos(kind, w, l)

    def place(self, ties=False):
        """Rows of every block, bottom up. With ties, a tie row runs between every two rows."""
        kinds = set()
        layers = []
        for block in self.blocks:
            kind, unit = self._unit_for(block)
            kinds.add(kind)
            counts = {name: self.circuit.device(name).units for name in block.devices}
            rows = _orders(block, counts)
            if block.dummies:
                rows = placement.with_dummies(rows)
            layers.append((block, unit, rows))
        if len(kinds) != 1:
            raise ValueError("an array holds NMOS or PMOS units, not both")
        self.kind = kinds.pop()

        widest = max(len(rows[0]) * unit.pitch[0] for _, unit, rows in layers)
        node_y = 0
        self.rows = []
        self.tie_rows = []
        for index, (block, unit, rows) in enumerate(layers):
            width = len(rows[0]) * unit.pitch[0]
            left = ((widest - width) // 2) // GRID * GRID
            step = ceil_grid(unit.w + TIE_ROW_SPACING) if ties else unit.pitch[1]
            # a block of one device matches nothing, so the centroid check has no group for it
            if block.matched and len(block.devices) > 1:
                self.groups.append({"name": block.name, "kind": block.kind,
                                    "step_um": [unit.pitch[0] / 1000, step / 1000],
                                    "devices": list(block.devices)})
            for row_index, row in enumerate(rows):
                if self.rows:
                    if ties:
                        self.tie_rows.append(node_y + TIE_ROW_OFFSET)
                    node_y += step + (ARRAY_GAP if row_index == 0 and not ties else 0)
                origins = []
                for column, name in enumerate(row):
                    node_x = left + column * unit.pitch[0]
                    origin = (node_x - unit.origin_offset[0], node_y - unit.origin_offset[1])
                    self.cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(*origin)))
                    self.placed.append((name, unit, origin))
                    origins.append(origin)
                self.rows.append((index, unit, origins))

    def _implants(self):
        """pSD across the gaps between the rows of a block that no tie row separates."""
        if self.kind != "pmos":
            return
        layer = self.library.index("pSD")
        start = 0
        for end in range(1, len(self.rows) + 1):
            if end < len(self.rows) and self.rows[end][0] == self.rows[start][0] and not self.tie_rows:
                continue
            if end - start > 1:
                _, unit, first = self.rows[start]
                _, _, last = self.rows[end - 1]
                left, bottom, right, _ = unit.implant
                top = unit.implant[3]
                self.cell.shapes(layer).insert(db.Box(first[0][0] + left, first[0][1] + bottom,
                                                      last[-1][0] + right, last[-1][1] + top))
            start = end

    def _ring(self):
        bbox = self.cell.bbox()
        return Ring(
            (bbox.left - RING_MARGIN) // GRID * GRID,
            (bbox.bottom - RING_MARGIN) // GRID * GRID,
            -(-(bbox.right + RING_MARGIN) // GRID) * GRID,
            -(-(bbox.top + RING_MARGIN) // GRID) * GRID,
            "p" if self.kind == "nmos" else "n",
        )

    def tie_reach(self):
        """Greatest distance (nm) we allow from a unit's Activ to a tie: LU.a in an n-well, LU.b outside."""
        return self.library.kit.nm("LU.a" if self.kind == "pmos" else "LU.b") - TIE_MARGIN

    def tie_end(self, ring):
        """Right end (nm) of the tie rows; None runs them into the ring's right side."""
        return None

    def tie_distance(self, ring):
        """Greatest distance (nm) from a unit's Activ to the nearest tie above or below it."""
        ties = sorted([ring.bottom + ACTIV_HALF, ring.top - ACTIV_HALF]
                      + [y + sign * ACTIV_HALF for y in self.tie_rows for sign in (-1, 1)])
        worst = 0
        for _, unit, origins in self.rows:
            low, high = origins[0][1], origins[0][1] + unit.w
            below = [tie for tie in ties if tie <= low]
            above = [tie for tie in ties if tie >= high]
            if not below or not above:
                raise AssertionError("a row lies outside its ring")
            nearest_below, nearest_above = below[-1], above[0]
            middle = min(max((nearest_below + nearest_above) / 2, low), high)
            worst = max(worst, min(middle - nearest_below, nearest_above - middle))
        return worst

    def _terminals(self):
        nets = {}
        terminals = []
        for name, unit, origin in self.placed:
            device_nets = None if name == placement.DUMMY else self.circuit.device(name).nets()
            for key, pins in unit.terminals.items():
                net = self.supply if device_nets is None else device_nets[key]
                nodes = []
                metal = {}
                for x, y in pins.nodes:
                    node = ((x + origin[0]) // GRID, (y + origin[1]) // GRID)
                    if (x + origin[0]) % GRID or (y + origin[1]) % GRID:
                        raise AssertionError(f"unit node {x, y} at {origin} is off the grid")
                    nodes.append(node)
                    metal[node] = [box.moved(*origin) for box in pins.metal.get((x, y), [])]
                terminal = route.Terminal(net, nodes, metal=metal, name=f"{name}.{key}")
                nets.setdefault(net, []).append(terminal)
                terminals.append(terminal)
        return nets, terminals

    def build(self, ports):
        # Tie rows go between all rows once the ring alone leaves Activ too far from a tie
        # (LU.a in an n-well, LU.b on the substrate). An NMOS array needs them only as a two-row cascode
        # or wide-swing mirror or a stack of four rows or more; the core array never does.
        self.place()
        if self.tie_distance(self._ring()) > self.tie_reach():
            self.cell.clear()
            self.placed, self.groups = [], []
            self.place(ties=True)
        self._implants()
        ring = self._ring()
        ring.draw(self.cell, self.library)
        for y in self.tie_rows:
            tie_row(self.cell, self.library, ring, y, self.tie_end(ring))
        outer = ring.outer_box()
        beyond = self.library.kit.nm("TGO.a")
        oxide = outer.enlarged(beyond, beyond) if self.kind == "nmos" else outer
        self.cell.shapes(self.library.index("ThickGateOx")).insert(oxide)

        nets, terminals = self._terminals()
        ring_terminal = route.Terminal(self.supply, [(x // GRID, y // GRID) for x, y in ring.nodes()],
                                       joined=True, name="ring")
        nets.setdefault(self.supply, []).append(ring_terminal)
        terminals.append(ring_terminal)

        port_row = (ring.top + PORT_OFFSET) // GRID
        signal_ports = [port for port in ports if port != self.supply]
        for port in signal_ports:
            if port not in nets:
                raise ValueError(f"port {port} is on no device of {self.circuit.name}")

        def mean_x(port):
            nodes = [node for terminal in nets[port] for node in terminal.nodes]
            return sum(node[0] for node in nodes) / len(nodes)

        first, last = ring.left // GRID + 2, ring.right // GRID - 2
        ordered = sorted(signal_ports, key=mean_x)
        slots = len(ordered)
        port_nodes = {}
        for position, port in enumerate(ordered):
            i = first + round((last - first) * (position + 0.5) / slots)
            port_nodes[port] = (i, port_row)
            terminal = route.Terminal(port, [(i, port_row)], layer=route.METAL3, name=f"port {port}")
            nets[port].append(terminal)
            terminals.append(terminal)

        bounds = (ring.left // GRID - ROUTER_MARGIN, ring.bottom // GRID - ROUTER_MARGIN,
                  ring.right // GRID + ROUTER_MARGIN, port_row + 1)
        router = route.Router(bounds)
        # the ring alone on its net (a guard ring around one device) has nothing to join
        result = router.route([route.Net(name, members) for name, members in nets.items() if len(members) > 1])
        route.draw(self.cell, self.library, result, terminals)
        self._labels(port_nodes, ring)
        self.ring = ring
        self.result = result
        self.port_nodes = port_nodes
        return self.cell

    def _labels(self, port_nodes, ring):
        index = self.library.index
        for port, (i, j) in port_nodes.items():
            x, y = i * GRID, j * GRID
            self.cell.shapes(index("Metal3.pin")).insert(db.Box(x - HALF_PAD, y - 100, x + HALF_PAD, y + 100))
            self.cell.shapes(index("Metal3.text")).insert(db.Text(port, db.Trans(x, y)))
        x, y = (ring.left + ring.right) // 2, ring.bottom
        self.cell.shapes(index("Metal1.pin")).insert(db.Box(x - 500, y - 150, x + 500, y + 150))
        self.cell.shapes(index("Metal1.text")).insert(db.Text(self.supply, db.Trans(x, y)))

    def match_spec(self, ports):
        devices = {device.name: {"d": device.d, "g": device.g, "s": device.s} for device in self.circuit.devices
                   if isinstance(device, Mos)}
        return {"cell": self.circuit.name, "devices": devices, "ports": list(ports), "groups": self.groups,
                "ring": {"kind": self.ring.kind, "net": self.supply}}
