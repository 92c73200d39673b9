"""Long-L stacks: series units of one gate, so each unit stays inside the models' fitted length."""

from inulay import placement
from inulay.netlist import Circuit, Mos, SizeError, in_cell, whole
from inulay.primitives import common
from inulay.primitives.array import ArrayLayout, Block

# units of one stack; the bias cell's M15 holds 100
UNITS = (2, 128)
ROWS_RULE = "a stack takes at most units / 2 rows, so that every row holds two units or more"


def stack(name, kind, drain, gate, source, bulk, w, unit_l, units):
    """Units name_1 (at the drain) to name_N (at the source), joined by nodes name_1 to name_N-1."""
    if units < 1:
        raise ValueError(f"{name}: a stack needs at least one unit")
    nodes = [drain] + [f"{name.lower()}_{index}" for index in range(1, units)] + [source]
    return [Mos(f"{name}_{index + 1}", kind, nodes[index], gate, nodes[index + 1], bulk, w, unit_l)
            for index in range(units)]


def circuit(kind, w, unit_l, units, name="long_l_stack"):
    """One long device as a stack of units between ports D and S, gate G, bulk on the supply."""
    supply = common.supply(name, kind)
    units = whole(f"{name} M1", "units", units, *UNITS)
    chain = Circuit(name, ["D", "G", "S", supply], title=f"{name}: {kind} stack of {units} units of {w}/{unit_l} um")
    with in_cell(name):
        chain.devices = stack("M1", kind, "D", "G", "S", supply, w, unit_l, units)
    return chain


def layout(chain, rows=1, layout=None, library=None):
    """The units in order, row by row, and no dummies, since a stack is one device and matches nothing."""
    names = [device.name for device in chain.devices]
    rows = whole(f"{chain.name} M1", "rows", rows, 1, len(names) // 2, ROWS_RULE)
    try:
        placement.in_rows(names, rows)
    except ValueError as error:
        raise SizeError(f"{chain.name} M1: {len(names)} units in {rows} rows: {error}") from None
    return ArrayLayout(chain, [Block("stack", names, "interdigitated", rows=rows, dummies=False, matched=False)],
                       chain.devices[0].b, layout=layout, library=library)
