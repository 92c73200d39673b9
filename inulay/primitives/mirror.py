"""Current mirrors, NMOS on VSS or PMOS on VDD: simple, cascode output, cascode and wide-swing cascode,
input at IN and output at OUT."""

# M1 and M2 share one common-centroid block, the cascodes M3 and M4 another. The wide-swing mirror's own
# bias diode M5 takes its current at BIAS. In strong inversion M5 at a quarter of the cascodes' W/L puts
# M1 and M2 at the edge of saturation, so M5 must be weaker than that; a stronger M5 pushes them into
# triode, which the mirror rows catch.

from inulay.netlist import Circuit, Mos, in_cell
from inulay.primitives import common
from inulay.primitives.array import ArrayLayout, Block


def _entry(name, kind, units_in, units_out):
    supply = common.supply(name, kind)
    counts = {"M1": common.units(name, "M1", units_in), "M2": common.units(name, "M2", units_out)}
    return supply, counts


def simple(kind, w, l, units_in, units_out, name="mirror_simple"):
    supply, counts = _entry(name, kind, units_in, units_out)
    mirror = Circuit(name, ["IN", "OUT", supply], title=f"{name}: {kind} mirror, {units_in}:{units_out}")
    with in_cell(name):
        mirror.devices = [
            Mos("M1", kind, "IN", "IN", supply, supply, w, l, counts["M1"]),
            Mos("M2", kind, "OUT", "IN", supply, supply, w, l, counts["M2"]),
        ]
    return mirror


def cascode_output(kind, w, l, cascode_w, cascode_l, units_in, units_out, name="mirror_cascode_output"):
    """M1:M2 a simple mirror, with one cascode M3 on M2 whose gate is the port BIAS."""
    supply, counts = _entry(name, kind, units_in, units_out)
    mirror = Circuit(name, ["IN", "OUT", "BIAS", supply],
                     title=f"{name}: {kind} mirror with cascode output, {units_in}:{units_out}")
    with in_cell(name):
        mirror.devices = [
            Mos("M1", kind, "IN", "IN", supply, supply, w, l, counts["M1"]),
            Mos("M2", kind, "b", "IN", supply, supply, w, l, counts["M2"]),
            Mos("M3", kind, "OUT", "BIAS", "b", supply, cascode_w, cascode_l, counts["M2"]),
        ]
    return mirror


def _cascoded(kind, supply, counts, w, l, cascode_w, cascode_l, gate, cascode_gate):
    """M1 and M2 on gate, with M3 on M1 and M4 on M2 on cascode_gate."""
    return [
        Mos("M1", kind, "a", gate, supply, supply, w, l, counts["M1"]),
        Mos("M2", kind, "b", gate, supply, supply, w, l, counts["M2"]),
        Mos("M3", kind, "IN", cascode_gate, "a", supply, cascode_w, cascode_l, counts["M1"]),
        Mos("M4", kind, "OUT", cascode_gate, "b", supply, cascode_w, cascode_l, counts["M2"]),
    ]


def cascode(kind, w, l, cascode_w, cascode_l, units_in, units_out, name="mirror_cascode"):
    """M3 on M1 and M4 on M2, each pair of stacked diodes on the input side."""
    supply, counts = _entry(name, kind, units_in, units_out)
    mirror = Circuit(name, ["IN", "OUT", supply], title=f"{name}: {kind} cascode mirror, {units_in}:{units_out}")
    with in_cell(name):
        mirror.devices = _cascoded(kind, supply, counts, w, l, cascode_w, cascode_l, "a", "IN")
    return mirror


def wide_swing(kind, w, l, cascode_w, cascode_l, bias_w, bias_l, units_in, units_out, bias_units=1,
               name="mirror_wide_swing"):
    """M1 takes its gate from IN above M3, so its drain sits a cascode's saturation voltage above the supply."""
    supply, counts = _entry(name, kind, units_in, units_out)
    bias_units = common.units(name, "M5", bias_units)
    mirror = Circuit(name, ["IN", "OUT", "BIAS", supply],
                     title=f"{name}: {kind} wide-swing cascode mirror, {units_in}:{units_out}, bias diode M5")
    with in_cell(name):
        mirror.devices = _cascoded(kind, supply, counts, w, l, cascode_w, cascode_l, "IN", "BIAS")
        mirror.devices.append(Mos("M5", kind, "BIAS", "BIAS", supply, supply, bias_w, bias_l, bias_units))
    return mirror


def layout(mirror, rows=1):
    """M1 and M2 in rows (1 or 2) of one common centroid, the cascodes (M3 and M4, or M3 alone) in as many
    of another."""
    rows = common.order(mirror.name, common.counts(mirror, ["M1", "M2"]), rows)
    blocks = [Block("mirror", ["M1", "M2"], "common_centroid", rows=rows)]
    names = {device.name for device in mirror.devices}
    if "M4" in names:
        blocks.append(Block("cascode", ["M3", "M4"], "common_centroid", rows=rows))
    elif "M3" in names:
        blocks.append(Block("cascode", ["M3"], "common_centroid", rows=rows))
    if "M5" in names:
        blocks.append(Block("bias", ["M5"], "interdigitated", rows=1, dummies=False))
    return ArrayLayout(mirror, blocks, mirror.devices[0].b)
