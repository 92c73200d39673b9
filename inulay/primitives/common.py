"""Checks on entry that every generator shares: device kind, unit counts and the order they allow."""

from inulay import placement
from inulay.netlist import SizeError, whole

SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
UNITS = (1, 16)
ROWS = (1, 2)


def supply(name, kind):
    if kind not in SUPPLY:
        raise SizeError(f"{name}: kind = {kind!r}; it must be nmos or pmos")
    return SUPPLY[kind]


def units(name, device, value):
    return whole(f"{name} {device}", "units", value, *UNITS)


def order(name, counts, rows, kind="common_centroid"):
    """rows, refused unless the devices' counts fill that many rows in the order."""
    rows = whole(f"{name} {', '.join(counts)}", "rows", rows, *ROWS)
    try:
        if kind == "common_centroid":
            placement.common_centroid_2d(counts, rows)
        elif kind == "interdigitated":
            # ABAB keeps the two centroids one step apart; a third device or unequal counts move them further
            if len(counts) != 2 or len(set(counts.values())) != 1:
                raise ValueError("an interdigitated order takes two devices of equal counts")
            if sum(counts.values()) % rows:
                raise ValueError(f"{sum(counts.values())} units do not fill {rows} equal rows")
        else:
            raise ValueError(f"unknown order {kind!r}, expected common_centroid or interdigitated")
    except ValueError as error:
        shown = ", ".join(f"{device} {count}" for device, count in counts.items())
        raise SizeError(f"{name} {', '.join(counts)}: units {shown} in {rows} row(s): {error}") from None
    return rows
