"""Checks on entry that every generator shares: device kind, unit counts and the order they allow."""

from inulay import placement
from inulay.netlist import SizeError, whole

SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
UNITS = (1, 16)
ROWS = (1, 2)
ORDERS = ("common_centroid", "interdigitated")


def supply(name, kind):
    if kind not in SUPPLY:
        raise SizeError(f"{name}: kind = {kind!r}; it must be nmos or pmos")
    return SUPPLY[kind]


def units(name, device, value):
    return whole(f"{name} {device}", "units", value, *UNITS)


def counts(circuit, names):
    """Units of the named devices of a circuit, in that order."""
    return {name: circuit.device(name).units for name in names}


def order(name, counts, rows, kind="common_centroid"):
    """rows, refused unless the devices' counts fill that many rows in the order."""
    devices = f"{name} {', '.join(counts)}"
    if kind not in ORDERS:
        raise SizeError(f"{devices}: order = {kind!r}; it must be {' or '.join(ORDERS)}")
    rows = whole(devices, "rows", rows, *ROWS)
    try:
        if kind == "common_centroid":
            placement.common_centroid_2d(counts, rows)
        elif len(counts) != 2 or len(set(counts.values())) != 1:
            # ABAB keeps the two centroids one step apart; a third device or unequal counts move them further
            raise ValueError("an interdigitated order takes two devices of equal counts")
        else:
            placement.in_rows(placement.interdigitated(counts), rows)
    except ValueError as error:
        shown = ", ".join(f"{device} {count}" for device, count in counts.items())
        raise SizeError(f"{devices}: units {shown} in {rows} row(s): {error}") from None
    return rows
