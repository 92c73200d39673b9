"""Differential pair: M1 and M2 on a common source TAIL, in common-centroid order with dummies."""

from inulay.netlist import Circuit, Mos
from inulay.primitives import common
from inulay.primitives.array import ArrayLayout, Block


def circuit(kind, w, l, units, rows=1, name="diff_pair"):
    supply = common.supply(name, kind)
    units = common.units(name, "M1", units)
    rows = common.order(name, {"M1": units, "M2": units}, rows)
    pair = Circuit(name, ["D1", "D2", "INP", "INN", "TAIL", supply], title=f"{name}: {kind} pair, {units} units each")
    pair.devices = [
        Mos("M1", kind, "D1", "INP", "TAIL", supply, w, l, units),
        Mos("M2", kind, "D2", "INN", "TAIL", supply, w, l, units),
    ]
    pair.rows = rows
    return pair


def layout(pair):
    return ArrayLayout(pair, [Block("pair", ["M1", "M2"], "common_centroid", rows=pair.rows)], pair.devices[0].b)
