"""The bias cell's layout: its sub-cells placed in rows, each in its own ring, and wired by the router."""

from dataclasses import dataclass

import klayout.db as db

from inulay import route
from inulay.bias import cells, nabias
from inulay.devices import GRID, Library, ceil_grid, new_layout
from inulay.netlist import Circuit, Mos
from inulay.primitives import capacitor
from inulay.primitives.array import ArrayLayout, Block

# sub-cells of the start-up, each the bias cell's devices of these names
STARTUP_DEVICES = ("M1_", "M16_", "M17", "M19_", "M20_", "M21_")
STARTUP_PORTS = {"pc": "PC", "su": "SU", "g": "G", "x": "X", "arm": "ARM", "VSS": "VSS"}
M18_PORTS = {"arm": "ARM", "VDD": "VDD"}

# space between two sub-cells side by side, and the channel above each row of sub-cells (nm)
CELL_GAP = 3000
CHANNEL = 3000
PORT_ROW_OFFSET = 4 * GRID
# top ports: a Metal3 pad long enough for Mn.d, whatever reaches it, and nodes between two ports
PORT_PAD = (1000, 500)
PORT_SPACING = 6
# each cap over the sub-cell that hosts it
CAP_HOSTS = {"c1": "m15", "c2": "m14"}
PLACED_CAPS = ("C1", "C2")
TOP_MARGIN = 4
# nets of the cell that get a label in the top cell, so a bench can probe them
LABELLED = ("pg", "pc", "nc", "g", "x", "s", "su", "arm")


def _renamed(device, nets):
    fields = {key: nets.get(value, value) for key, value in device.nets().items()}
    return Mos(device.name, device.kind, fields["d"], fields["g"], fields["s"], fields["b"], device.w, device.l,
               device.units)


def _part(bias, name, prefixes, ports, title):
    devices = [device for device in bias.devices if isinstance(device, Mos) and device.name.startswith(prefixes)]
    circuit = Circuit(name, list(ports.values()), title=title)
    circuit.devices = [_renamed(device, ports) for device in devices]
    return circuit


def startup_circuit(bias):
    """The start-up's NMOS devices (M1, M16, M17, M19, M20, M21) as one cell."""
    return _part(bias, "nabias_startup", STARTUP_DEVICES, STARTUP_PORTS,
                 "nabias_startup: start-up and DC re-arm of the bias cell, NMOS devices")


def m18_circuit(bias):
    return _part(bias, "nabias_m18", ("M18",), M18_PORTS, "nabias_m18: leakage source of the DC re-arm")


def startup_layout(circuit, layout=None, library=None):
    """Units of one size in one block, in the order of the schematic, so a stack's units sit side by side."""
    by_size = {}
    for device in circuit.devices:
        by_size.setdefault((device.w, device.l), []).append(device.name)
    blocks = []
    longest_first = sorted(by_size.items(), key=lambda item: -item[0][1])
    for index, (_, names) in enumerate(longest_first):
        count = sum(circuit.device(name).units for name in names)
        blocks.append(Block(f"units_{index}", names, "interdigitated", rows=cells.square_rows(count), matched=False))
    return ArrayLayout(circuit, blocks, "VSS", layout=layout, library=library)


def m18_layout(circuit, layout=None, library=None):
    return ArrayLayout(circuit, [Block("m18", ["M18"], "interdigitated", matched=False)], "VDD",
                       layout=layout, library=library)


@dataclass
class Part:
    """One placed sub-cell: its builder, and the top net of each of its ports."""

    name: str
    builder: object
    nets: dict
    ring: bool = True


class BiasLayout:
    """Sub-cells built into one layout, placed bottom up in rows, then wired on Metal2 and Metal3."""

    def __init__(self, size=None):
        self.size = size or nabias.sizing()
        self.circuit = nabias.circuit(self.size)
        self.layout = new_layout()
        self.library = Library(self.layout)
        self.cell = self.layout.create_cell("nabias")
        self.parts = {}
        self.offsets = {}

    def _parts(self):
        core, mirror = nabias.subcells(self.size)
        m14, m15 = nabias.stacks(self.size)
        startup = startup_circuit(self.circuit)
        m18 = m18_circuit(self.circuit)
        caps = {device.name: device for device in self.circuit.devices if not isinstance(device, Mos)}
        shared = {"layout": self.layout, "library": self.library}

        def cap(device):
            cell = capacitor.circuit(device.w, device.l, name=f"nabias_{device.name.lower()}")
            return capacitor.CapacitorLayout(cell, **shared), {"PLUS": device.plus, "MINUS": device.minus}

        c1, c1_nets = cap(caps["C1"])
        parts = [
            Part("m15", cells.CELLS["nabias_m15"](m15, **shared), {"D": "g", "G": "g", "S": "VSS", "VSS": "VSS"}),
            Part("m14", cells.CELLS["nabias_m14"](m14, **shared), {"D": "s", "G": "g", "S": "VSS", "VSS": "VSS"}),
            Part("ncore", cells.CELLS["nabias_ncore"](core, **shared),
                 {"NC": "nc", "X": "x", "PC": "pc", "S": "s", "VSS": "VSS"}),
            Part("startup", startup_layout(startup, **shared), {port: net for net, port in STARTUP_PORTS.items()}),
            Part("m18", m18_layout(m18, **shared), {port: net for net, port in M18_PORTS.items()}),
            Part("pmirror", cells.CELLS["nabias_pmirror"](mirror, **shared),
                 {"PG": "pg", "PC": "pc", "NC": "nc", "G": "g", "OUT": "IOUT", "VDD": "VDD"}),
            Part("c1", c1, c1_nets, ring=False),
        ]
        if "C2" in caps:
            c2, c2_nets = cap(caps["C2"])
            parts.append(Part("c2", c2, c2_nets, ring=False))
        _check_cover(self.circuit, startup, m18, caps)
        return parts

    def _floorplan(self):
        """Rows bottom up: M15, M14, the core beside the mirror bank, the start-up beside M18. The caps sit
        on Metal5 and TopMetal1 over the stacks, whose wiring ends at Metal3."""
        rows = [["m15"], ["m14"], ["ncore", "pmirror"], ["startup", "m18"]]
        y = 0
        for row in rows:
            x = 0
            height = 0
            for name in row:
                box = self.parts[name].builder.cell.bbox()
                self._place(name, db.Vector(ceil_grid(x - box.left), ceil_grid(y - box.bottom)))
                x = box.right + self.offsets[name].x + CELL_GAP
                height = max(height, box.top + self.offsets[name].y - y)
            y += height + CHANNEL
        self.rows = rows
        return y - CHANNEL

    def _place(self, name, offset):
        self.offsets[name] = offset
        self.cell.insert(db.CellInstArray(self.parts[name].builder.cell.cell_index(), db.Trans(offset)))

    def _place_cap(self, name, host, blocked):
        """The cap over its host, at the node nearest the host's centre where both pins find free Metal3
        around them and free Metal2 below."""
        builder = self.parts[name].builder
        box = builder.cell.bbox()
        area = self.parts[host].builder.cell.bbox().moved(self.offsets[host])
        centre = (area.center().x - box.center().x) // GRID, (area.center().y - box.center().y) // GRID
        reach_x = max(0, (area.width() - box.width()) // (2 * GRID))
        reach_y = max(0, (area.height() - box.height()) // (2 * GRID))
        candidates = sorted(((di, dj) for di in range(-reach_x, reach_x + 1) for dj in range(-reach_y, reach_y + 1)),
                            key=lambda step: (abs(step[0]) + abs(step[1]), step))
        for di, dj in candidates:
            i0, j0 = centre[0] + di, centre[1] + dj
            if all(self._pin_free(blocked, i0 + i, j0 + j) for i, j in builder.pins.values()):
                self._place(name, db.Vector(i0 * GRID, j0 * GRID))
                return
        raise route.RouteError(f"{name}: no place over {host} leaves its pins free", None)

    @staticmethod
    def _pin_free(blocked, i, j):
        around = [(i + di, j + dj, route.METAL3) for di in (-1, 0, 1) for dj in (-1, 0, 1)]
        below = [(i, j + dj, route.METAL2) for dj in (-1, 0, 1)]
        return not any(state in blocked for state in around + below)

    def build(self):
        for part in self._parts():
            part.builder.build(list(part.nets))
            self.parts[part.name] = part
        top = self._floorplan()
        self._wire(top)
        self._strip_labels()
        return self.cell

    def _node(self, name, node):
        offset = self.offsets[name]
        return node[0] + offset.x // GRID, node[1] + offset.y // GRID

    def _wire(self, top):
        blocked = {}
        nets = {}
        terminals = []
        labels = {}

        def add(net, terminal):
            nets.setdefault(net, []).append(terminal)
            terminals.append(terminal)

        def add_port(name, port, node, reach):
            net = self.parts[name].nets[port]
            i, j = self._node(name, node)
            blocked[(i, j, route.METAL3)] = net
            add(net, route.Terminal(net, [(i, j)], layer=route.METAL3, name=f"{name}.{port}", reach=reach))
            labels.setdefault(net, (i, j))

        for name, part in self.parts.items():
            if not part.ring:
                continue
            builder = part.builder
            for (i, j, layer), net in builder.result.occupied.items():
                i, j = self._node(name, (i, j))
                blocked[(i, j, layer)] = part.nets.get(net, f"{name}/{net}")
            supply = part.nets[builder.supply]
            ring = [self._node(name, (x // GRID, y // GRID)) for x, y in builder.ring.nodes()]
            add(supply, route.Terminal(supply, ring, joined=True, name=f"{name} ring"))
            for port, node in builder.port_nodes.items():
                add_port(name, port, node, route.OPEN)

        for name, host in CAP_HOSTS.items():
            if name not in self.parts:
                continue
            self._place_cap(name, host, blocked)
            for port, node in self.parts[name].builder.pins.items():
                add_port(name, port, node, route.FROM_BELOW)

        box = self.cell.bbox()
        left, right = box.left // GRID, box.right // GRID
        port_row, first, last = self._port_row(box, top)
        self.port_nodes = {}
        for position, port in enumerate(self.circuit.ports):
            i = first + round((last - first) * (position + 0.5) / len(self.circuit.ports))
            self.port_nodes[port] = (i, port_row)
            blocked[(i, port_row, route.METAL3)] = port
            add(port, route.Terminal(port, [(i, port_row)], layer=route.METAL3, name=f"port {port}",
                                     reach=route.FROM_BELOW))

        bounds = (left - TOP_MARGIN, box.bottom // GRID - TOP_MARGIN, right + TOP_MARGIN,
                  max(port_row, box.top // GRID) + 2)
        router = route.Router(bounds, blocked=blocked)
        result = router.route([route.Net(net, members) for net, members in nets.items() if len(members) > 1])
        route.draw(self.cell, self.library, result, terminals)
        self.result = result
        self._labels(labels)

    def _port_row(self, box, top):
        """The cell's ports along its top edge, beside the top row where that row leaves room, else on a
        row of their own above it."""
        end = max(self.parts[name].builder.cell.bbox().moved(self.offsets[name]).right for name in self.rows[-1])
        first, last = (end + CELL_GAP) // GRID + 2, box.right // GRID - 2
        if last - first >= PORT_SPACING * len(self.circuit.ports):
            return (top - PORT_PAD[1]) // GRID, first, last
        return (top + PORT_ROW_OFFSET) // GRID + 1, box.left // GRID, box.right // GRID

    def _labels(self, nodes):
        index = self.library.index
        for port, (i, j) in self.port_nodes.items():
            x, y = i * GRID, j * GRID
            half_x, half_y = PORT_PAD[0] // 2, PORT_PAD[1] // 2
            self.cell.shapes(index("Metal3")).insert(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
            self.cell.shapes(index("Metal3.pin")).insert(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
            self.cell.shapes(index("Metal3.text")).insert(db.Text(port, db.Trans(x, y)))
        for net in LABELLED:
            if net in nodes:
                i, j = nodes[net]
                self.cell.shapes(index("Metal3.text")).insert(db.Text(net, db.Trans(i * GRID, j * GRID)))

    def _strip_labels(self):
        """The sub-cells' own port labels would name nets of the top cell after theirs, so they go."""
        names = ("Metal1.pin", "Metal1.text", "Metal3.pin", "Metal3.text")
        layers = [self.library.index(name) for name in names]
        for part in self.parts.values():
            cell = part.builder.cell
            for layer in layers:
                cell.shapes(layer).clear()
            cell.name = f"{cell.name}_placed"

    def write(self, path):
        self.layout.write(str(path))


def _check_cover(bias, startup, m18, caps):
    """Every device of the bias cell must sit in one of the placed parts."""
    placed = {device.name for device in startup.devices + m18.devices}
    placed |= {name for name in caps if name in PLACED_CAPS}
    placed |= {device.name for device in bias.devices if device.name.startswith(("M14_", "M15_"))}
    left = [device.name for device in bias.devices if device.name not in placed]
    if left:
        raise ValueError(f"nabias: no part of the layout holds {', '.join(left)}")
