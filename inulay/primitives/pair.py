"""Differential pair: M1 and M2 on a common source TAIL, in common-centroid order with dummies."""

from inulay.netlist import Circuit, Mos, in_cell
from inulay.primitives import common
from inulay.primitives.array import ArrayLayout, Block


def circuit(kind, w, l, units, name="diff_pair"):
    supply = common.supply(name, kind)
    units = common.units(name, "M1", units)
    pair = Circuit(name, ["D1", "D2", "INP", "INN", "TAIL", supply], title=f"{name}: {kind} pair, {units} units each")
    with in_cell(name):
        pair.devices = [
            Mos("M1", kind, "D1", "INP", "TAIL", supply, w, l, units),
            Mos("M2", kind, "D2", "INN", "TAIL", supply, w, l, units),
        ]
    return pair


def layout(pair, rows=1):
    rows = common.order(pair.name, common.counts(pair, ["M1", "M2"]), rows)
    return ArrayLayout(pair, [Block("pair", ["M1", "M2"], "common_centroid", rows=rows)], pair.devices[0].b)
