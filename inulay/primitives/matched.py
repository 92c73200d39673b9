"""Matched arrays of any device set: each device Mk with its own drain Dk and gate Gk, sources on port S."""

from inulay.netlist import Circuit, Mos, SizeError, in_cell
from inulay.primitives import common
from inulay.primitives.array import ArrayLayout, Block

DEVICES = (2, 4)


def circuit(kind, w, l, counts, name="matched_array"):
    """counts lists the units of M1, M2 and so on."""
    supply = common.supply(name, kind)
    if not isinstance(counts, (list, tuple)) or not DEVICES[0] <= len(counts) <= DEVICES[1]:
        raise SizeError(f"{name}: counts = {counts!r}; it must list the units of {DEVICES[0]} to "
                        f"{DEVICES[1]} devices")
    units = {f"M{index}": common.units(name, f"M{index}", count) for index, count in enumerate(counts, 1)}
    array = Circuit(name, [port for index in range(1, len(counts) + 1) for port in (f"D{index}", f"G{index}")]
                    + ["S", supply], title=f"{name}: {kind} matched array, units {':'.join(map(str, counts))}")
    with in_cell(name):
        array.devices = [Mos(device, kind, f"D{device[1:]}", f"G{device[1:]}", "S", supply, w, l, count)
                         for device, count in units.items()]
    return array


def layout(array, order="common_centroid", rows=1):
    """The devices in one block of that order (common_centroid or interdigitated) and rows (1 or 2)."""
    names = [device.name for device in array.devices]
    rows = common.order(array.name, common.counts(array, names), rows, order)
    return ArrayLayout(array, [Block("array", names, order, rows=rows)], array.devices[0].b)
