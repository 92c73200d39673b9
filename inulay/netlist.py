"""Circuit descriptions and their SPICE writer, kept apart from the layout code."""

from dataclasses import dataclass, field

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}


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

    @property
    def model(self):
        return MODELS[self.kind]

    def nets(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    title: str = ""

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
        return found


def _um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def spice(circuit):
    """The circuit as one .subckt. Units of a device are merged into m= on the kit device."""
    lines = [f"* {circuit.title or circuit.name}", f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    for device in circuit.devices:
        lines.append(
            f"X{device.name} {device.d} {device.g} {device.s} {device.b} {device.model} "
            f"w={_um(device.w)} l={_um(device.l)} ng=1 m={device.units}"
        )
    lines.append(f".ends {circuit.name}")
    return "\n".join(lines) + "\n"
