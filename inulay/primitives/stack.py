"""Long-L stacks: series units of one gate, so each unit stays inside the models' fitted length."""

from inulay.netlist import Mos


def stack(name, kind, drain, gate, source, bulk, w, unit_l, units):
    """Units name_1 (at the drain) to name_N (at the source), joined by nodes name_1 to name_N-1."""
    if units < 1:
        raise ValueError(f"{name}: a stack needs at least one unit")
    nodes = [drain] + [f"{name.lower()}_{index}" for index in range(1, units)] + [source]
    return [Mos(f"{name}_{index + 1}", kind, nodes[index], gate, nodes[index + 1], bulk, w, unit_l)
            for index in range(units)]
