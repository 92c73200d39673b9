"""Circuit descriptions and their SPICE writer, kept apart from the layout code."""

import math
import numbers
from contextlib import contextmanager
from dataclasses import dataclass, field

from inulay import kit

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
# The kit's hv models are fitted for W of 0.3 to 10 um and L up to 10 um (sg13g2_moshv_parm.lib,
# "Valid range for model"), and 3 um is our floor. A wider device is drawn as more units.
SMALLEST_UM = 3.0
LONGEST_UM = 10.0
WIDEST_UM = 10.0
# units of one device: a unit count beyond this belongs in a stack or a larger unit
UNITS_MOST = 64
# Our own ceilings for a kit poly resistor: a segment beside a mirror of 10 um units, and a serpentine
# of at most this many straight segments. The floors are the kit's.
RESISTOR_LONGEST_UM = 50.0
RESISTOR_WIDEST_UM = 2.0
SEGMENTS_MOST = 16


class SizeError(ValueError):
    pass


@contextmanager
def in_cell(name):
    """A size error raised inside names the cell before the device."""
    try:
        yield
    except SizeError as error:
        raise SizeError(f"{name} {error}") from None


def grid_nm():
    """The kit's drawing grid in nm."""
    return int(round(kit.load().rule("grid") * 1000))


def mim_range_um():
    """Plate sides from MIM.a up to a square of MIM.g, the largest plate area."""
    technology = kit.load()
    return technology.rule("Mim.a"), math.sqrt(technology.rule("Mim.g"))


def length_um(device, what, value, low, high):
    """value as a float, refused unless it is a real number of um on the kit's drawing grid from low to high."""
    grid = grid_nm()
    allowed = f"{what} must be a number of um from {low:g} to {high:g} on the {grid} nm grid"
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SizeError(f"{device}: {what} = {value!r} is not a number; {allowed}")
    value = float(value)
    if not math.isfinite(value):
        raise SizeError(f"{device}: {what} = {value!r} is not finite; {allowed}")
    if not low <= value <= high:
        raise SizeError(f"{device}: {what} = {value:g} um is out of range; {allowed}")
    nanometres = value * 1000
    if abs(nanometres - grid * round(nanometres / grid)) > 1e-6:
        raise SizeError(f"{device}: {what} = {value:g} um is off the grid; {allowed}")
    return value


def whole(device, what, value, low, high, rule=""):
    """value, refused unless it is a whole number from low to high; rule adds a reason or a further rule."""
    allowed = f"{what} must be a whole number from {low} to {high}" + (f", {rule}" if rule else "")
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise SizeError(f"{device}: {what} = {value!r} is not a whole number; {allowed}")
    if not low <= value <= high:
        raise SizeError(f"{device}: {what} = {value} is out of range; {allowed}")
    return int(value)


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
            raise SizeError(f"{self.name}: unknown device kind {self.kind!r}, expected nmos or pmos")
        self.units = whole(self.name, "units", self.units, 1, UNITS_MOST)
        self.w = length_um(self.name, "W", self.w, SMALLEST_UM, WIDEST_UM)
        self.l = length_um(self.name, "L", self.l, SMALLEST_UM, LONGEST_UM)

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

    def __post_init__(self):
        low, high = mim_range_um()
        self.w = length_um(self.name, "W", self.w, low, high)
        self.l = length_um(self.name, "L", self.l, low, high)

    def nets(self):
        return {"plus": self.plus, "minus": self.minus}


def resistor_range_um(model, what):
    """(least, greatest) W or L of one straight segment of a kit poly resistor: the PCell's minimum, our
    ceiling."""
    value = kit.load().rules.get(f"{model}_min{what}")
    if not isinstance(value, str) or not value.endswith("u"):
        raise SizeError(f"{model}: the kit gives no minimum {what}")
    return float(value[:-1]), RESISTOR_WIDEST_UM if what == "W" else RESISTOR_LONGEST_UM


@dataclass
class Resistor:
    """A kit poly resistor (rhigh) of straight segments in series, each W by L, its body on bulk."""

    name: str
    plus: str
    minus: str
    bulk: str
    w: float
    l: float
    segments: int = 1
    model: str = "rhigh"

    def __post_init__(self):
        if self.model != "rhigh":
            raise SizeError(f"{self.name}: resistor model {self.model!r}; only rhigh is drawn")
        self.w = length_um(self.name, "W", self.w, *resistor_range_um(self.model, "W"))
        self.l = length_um(self.name, "L", self.l, *resistor_range_um(self.model, "L"))
        self.segments = whole(self.name, "segments", self.segments, 1, SEGMENTS_MOST)

    def nets(self):
        return {"plus": self.plus, "minus": self.minus, "bulk": self.bulk}

    def chain(self):
        """(instance name, first net, second net) of each segment, plus to minus."""
        if self.segments == 1:
            return [(self.name, self.plus, self.minus)]
        inner = [f"{self.name.lower()}_{index}" for index in range(1, self.segments)]
        ends = [self.plus] + inner + [self.minus]
        return [(f"{self.name}_{index + 1}", ends[index], ends[index + 1]) for index in range(self.segments)]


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
        if isinstance(device, Resistor):
            for name, first, second in device.chain():
                lines.append(f"X{name} {first} {second} {device.bulk} {device.model} w={_um(device.w)} "
                             f"l={_um(device.l)} b=0")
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
