"""Guard rings around one device: a p+ ring on VSS around an NMOS, an n+ ring in an n-well on VDD around a PMOS."""

from inulay.netlist import Circuit, Mos, SizeError, in_cell, whole
from inulay.primitives.array import ArrayLayout, Block

KINDS = {"p": ("nmos", "VSS"), "n": ("pmos", "VDD")}
UNITS = (1, 8)


def circuit(kind, w, l, units=1, name=None):
    """The guarded device M1 with drain, gate and source as ports D, G and S, and its bulk on the ring's net."""
    if kind not in KINDS:
        raise SizeError(f"guard ring: kind = {kind!r}; it must be p (around an NMOS) or n (around a PMOS)")
    device, net = KINDS[kind]
    name = name or f"guard_ring_{kind}"
    units = whole(f"{name} M1", "units", units, *UNITS, "the units stand in one row")
    ring = Circuit(name, ["D", "G", "S", net], title=f"{name}: {device} M1 inside a {kind}+ guard ring on {net}")
    with in_cell(name):
        ring.devices = [Mos("M1", device, "D", "G", "S", net, w, l, units)]
    return ring


def layout(ring):
    """The device's units in one row without dummies, so the ring guards M1 alone."""
    net = ring.devices[0].b
    return ArrayLayout(ring, [Block("device", ["M1"], "interdigitated", rows=1, dummies=False)], net)
