"""Matched arrays of any device set: each device Mk with its own drain Dk and gate Gk, sources on port S."""

from inulay.netlist import Circuit, Mos, SizeError
from inulay.primitives import common
from inulay.primitives.array import ArrayLayout, Block

DEVICES = (2, 4)


def circuit(kind, w, l, counts, order="common_centroid", rows=1, name=None):
    """counts lists the units of M1, M2 and so on."""
    name = name or f"array_{order}"
    supply = common.supply(name, kind)
    if not isinstance(counts, (list, tuple)) or not DEVICES[0] <= len(counts) <= DEVICES[1]:
        raise SizeError(f"{name}: counts = {counts!r}; it must list the units of {DEVICES[0]} to "
                               f"{DEVICES[1]} devices")
    units = {f"M{index}": common.units(name, f"M{index}", count) for index, count in enumerate(counts, 1)}
    rows = common.order(name, units, rows, order)
    array = Circuit(name, [port for index in range(1, len(counts) + 1) for port in (f"D{index}", f"G{index}")]
                    + ["S", supply], title=f"{name}: {kind} {order} array, units {':'.join(map(str, counts))}")
    array.devices = [Mos(device, kind, f"D{device[1:]}", f"G{device[1:]}", "S", supply, w, l, count)
                     for device, count in units.items()]
    array.rows, array.order = rows, order
    return array


def layout(array):
    names = [device.name for device in array.devices]
    return ArrayLayout(array, [Block("array", names, array.order, rows=array.rows)], array.devices[0].b)
