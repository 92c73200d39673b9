"""Sub-cells of the bias cell: the NMOS core pair with its cascodes, and the PMOS cascode mirror bank."""

from inulay.netlist import Circuit, Mos
from inulay.primitives.array import ArrayLayout, Block


def ncore_circuit(w=3.0, l=6.0, cascode_w=3.0, cascode_l=6.0, units=2):
    """M2:M3 = 1:2 in weak inversion; M4 and M5 are equal cascodes, so M2 and M3 see the same drain voltage."""
    circuit = Circuit("nabias_ncore", ["NC", "X", "PC", "S", "VSS"],
                      title="nabias_ncore: NMOS core pair M2:M3 = 1:2 with cascodes M4, M5")
    circuit.devices = [
        Mos("M2", "nmos", "X", "X", "VSS", "VSS", w, l, units),
        Mos("M3", "nmos", "y", "X", "S", "VSS", w, l, 2 * units),
        Mos("M4", "nmos", "NC", "NC", "X", "VSS", cascode_w, cascode_l, units),
        Mos("M5", "nmos", "PC", "NC", "y", "VSS", cascode_w, cascode_l, units),
    ]
    return circuit


def ncore_layout(circuit):
    blocks = [Block("core", ["M2", "M3"], "common_centroid", rows=2),
              Block("cascode", ["M4", "M5"], "common_centroid", rows=1)]
    return ArrayLayout(circuit, blocks, "VSS")


def pmirror_circuit(w=3.0, l=6.0, cascode_w=3.0, cascode_l=6.0, units=2, mr=4):
    """Branches 1:1:mr:1 from one PMOS gate line PG, cascoded from PC; M8 and M9 are the stacked diodes."""
    circuit = Circuit("nabias_pmirror", ["PG", "PC", "NC", "G", "OUT", "VDD"],
                      title=f"nabias_pmirror: PMOS cascode mirror bank, branches 1:1:{mr}:1")
    branch = {"M6": units, "M8": units, "M10": mr * units, "M12": units}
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


def pmirror_layout(circuit):
    blocks = [Block("mirror", ["M6", "M8", "M10", "M12"], "common_centroid", rows=2),
              Block("cascode", ["M7", "M9", "M11", "M13"], "common_centroid", rows=2)]
    return ArrayLayout(circuit, blocks, "VDD")


CELLS = {
    "nabias_ncore": (ncore_circuit, ncore_layout),
    "nabias_pmirror": (pmirror_circuit, pmirror_layout),
}
