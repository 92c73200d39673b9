"""Circuit descriptions and their SPICE writer, kept apart from the layout code."""

from dataclasses import dataclass, field

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
# the kit's hv models are fitted for W and L from 3 um (our floor) and L up to 10 um
SMALLEST_UM = 3.0
LONGEST_UM = 10.0


@dataclass
class Mos:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    units: int = 1

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ValueError(f"{self.name}: unknown device kind {self.kind!r}")
        if self.units < 1:
            raise ValueError(f"{self.name}: a device needs at least one unit")
        if min(self.w, self.l) < SMALLEST_UM or self.l > LONGEST_UM:
            raise ValueError(f"{self.name}: {self.w}/{self.l} um is outside W, L >= {SMALLEST_UM} um "
                             f"and L <= {LONGEST_UM} um; draw a longer device as a stack")

    @property
    def model(self):
        return MODELS[self.kind]

    def nets(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}


@dataclass
class Mim:
    """A cap_cmim of the kit; the top plate (plus) comes first."""

    name: str
    plus: str
    minus: str
    w: float
    l: float

    def nets(self):
        return {"plus": self.plus, "minus": self.minus}


@dataclass
class Instance:
    """One instance of a subcircuit of our own; never multiplied with m=."""

    name: str
    cell: object
    nets: list

    def __post_init__(self):
        if len(self.nets) != len(self.cell.ports):
            raise ValueError(f"{self.name}: {len(self.nets)} nets for the {len(self.cell.ports)} ports of {self.cell.name}")

    def net_map(self):
        return dict(zip(self.cell.ports, self.nets))


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    title: str = ""
    instances: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name} has no device {name}")

    def nets(self):
        found = []
        for device in self.devices:
            for net in device.nets().values():
                if net not in found:
                    found.append(net)
        for instance in self.instances:
            for net in instance.nets:
                if net not in found:
                    found.append(net)
        return found

    def cells(self):
        """Subcircuits of our own below this one, deepest first, each once."""
        found = []
        for instance in self.instances:
            for cell in instance.cell.cells() + [instance.cell]:
                if all(cell.name != other.name for other in found):
                    found.append(cell)
        return found


def _um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def _subckt(circuit):
    lines = [f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    for instance in circuit.instances:
        lines.append(f"X{instance.name} {' '.join(instance.nets)} {instance.cell.name}")
    for device in circuit.devices:
        if isinstance(device, Mim):
            lines.append(f"X{device.name} {device.plus} {device.minus} cap_cmim w={_um(device.w)} l={_um(device.l)}")
            continue
        lines.append(
            f"X{device.name} {device.d} {device.g} {device.s} {device.b} {device.model} "
            f"w={_um(device.w)} l={_um(device.l)} ng=1 m={device.units}"
        )
    lines.append(f".ends {circuit.name}")
    return lines


def spice(circuit, with_cells=True):
    """The circuit as .subckt, after the subcircuits of our own that it uses.
    Units of a kit device are merged into m= on that device."""
    lines = [f"* {circuit.title or circuit.name}"]
    if with_cells:
        for cell in circuit.cells():
            lines += [""] + _subckt(cell)
        if circuit.instances:
            lines.append("")
    lines += _subckt(circuit)
    return "\n".join(lines) + "\n"
