"""Sub-cells of the bias cell: the NMOS core pair with its cascodes, and the PMOS cascode mirror bank."""

import math

from inulay.netlist import Circuit, Mos, SizeError, in_cell, whole
from inulay.primitives import stack
from inulay.primitives.array import ArrayLayout, Block

# Both arrays hold two-row common centroids, which need an even count of every device.
UNITS = (2, 8)
UNITS_RULE = "even, since a two-row common centroid needs an even count of every device"
MR = (1, 8)


def _units(cell, units):
    units = whole(f"{cell} units per branch", "units", units, *UNITS, UNITS_RULE)
    if units % 2:
        raise SizeError(f"{cell} units per branch: units = {units} is odd; units must be a whole number "
                        f"from {UNITS[0]} to {UNITS[1]}, {UNITS_RULE}")
    return units


def ncore_circuit(w, l, cascode_w, cascode_l, units, name="nabias_ncore"):
    """M2:M3 = 1:2 in weak inversion; M4 and M5 are equal cascodes, so M2 and M3 see the same drain voltage."""
    units = _units(name, units)
    circuit = Circuit(name, ["NC", "X", "PC", "S", "VSS"],
                      title=f"{name}: NMOS core pair M2:M3 = 1:2 with cascodes M4, M5")
    with in_cell(name):
        circuit.devices = [
            Mos("M2", "nmos", "X", "X", "VSS", "VSS", w, l, units),
            Mos("M3", "nmos", "y", "X", "S", "VSS", w, l, 2 * units),
            Mos("M4", "nmos", "NC", "NC", "X", "VSS", cascode_w, cascode_l, units),
            Mos("M5", "nmos", "PC", "NC", "y", "VSS", cascode_w, cascode_l, units),
        ]
    return circuit


def ncore_layout(circuit, layout=None, library=None):
    blocks = [Block("core", ["M2", "M3"], "common_centroid", rows=2),
              Block("cascode", ["M4", "M5"], "common_centroid", rows=1)]
    return ArrayLayout(circuit, blocks, "VSS", layout=layout, library=library)


def pmirror_circuit(w, l, cascode_w, cascode_l, units, mr, name="nabias_pmirror"):
    """Branches 1:1:mr:1 from one PMOS gate line PG, cascoded from PC; M8 and M9 are the stacked diodes."""
    units = _units(name, units)
    mr = whole(f"{name} mirror ratio", "mr", mr, *MR)
    circuit = Circuit(name, ["PG", "PC", "NC", "G", "OUT", "VDD"],
                      title=f"{name}: PMOS cascode mirror bank, branches 1:1:{mr}:1")
    branch = {"M6": units, "M8": units, "M10": mr * units, "M12": units}
    with in_cell(name):
        circuit.devices = [
            Mos("M6", "pmos", "a6", "PG", "VDD", "VDD", w, l, branch["M6"]),
            Mos("M8", "pmos", "PG", "PG", "VDD", "VDD", w, l, branch["M8"]),
            Mos("M10", "pmos", "a10", "PG", "VDD", "VDD", w, l, branch["M10"]),
            Mos("M12", "pmos", "a12", "PG", "VDD", "VDD", w, l, branch["M12"]),
            Mos("M7", "pmos", "NC", "PC", "a6", "VDD", cascode_w, cascode_l, branch["M6"]),
            Mos("M9", "pmos", "PC", "PC", "PG", "VDD", cascode_w, cascode_l, branch["M8"]),
            Mos("M11", "pmos", "G", "PC", "a10", "VDD", cascode_w, cascode_l, branch["M10"]),
            Mos("M13", "pmos", "OUT", "PC", "a12", "VDD", cascode_w, cascode_l, branch["M12"]),
        ]
    return circuit


def pmirror_layout(circuit, layout=None, library=None):
    blocks = [Block("mirror", ["M6", "M8", "M10", "M12"], "common_centroid", rows=2),
              Block("cascode", ["M7", "M9", "M11", "M13"], "common_centroid", rows=2)]
    return ArrayLayout(circuit, blocks, "VDD", layout=layout, library=library)


def stack_circuit(name, w, unit_l, units):
    """M14 or M15 as a cell of its own."""
    return stack.circuit("nmos", w, unit_l, units, name=name)


def square_rows(count):
    """The most rows, up to a square, that a count of units fills evenly."""
    return max(divisor for divisor in range(1, math.isqrt(count) + 1) if count % divisor == 0)


def stack_layout(circuit, layout=None, library=None):
    return stack.layout(circuit, square_rows(len(circuit.devices)), layout=layout, library=library)


CELLS = {
    "nabias_ncore": ncore_layout,
    "nabias_pmirror": pmirror_layout,
    "nabias_m14": stack_layout,
    "nabias_m15": stack_layout,
}
