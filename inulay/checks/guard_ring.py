"""Guard rings on built layout: closed around the devices they guard, contacted along their whole length,
and tied to their net."""

# The ring is the cell's tap Activ (p+ outside an n-well for a p ring, n+ inside one for an n ring), tie
# rows included, so tie rows split its inside into more than one hole. The reach limit holds for contacts
# at up to 1.5 times the kit's contact pitch (Cnt.a + Cnt.b1).

import sys
from pathlib import Path

import klayout.db as db

from inulay import kit as kit_module
from inulay.checks.common import CheckError, command_line, read_cell, read_json, region

KINDS = {"p": "VSS", "n": "VDD"}
PITCH_FACTOR = 1.5


def reach_limit_um(kit):
    """Greatest distance from a contact that a ring may leave: half the gap that contacts at
    PITCH_FACTOR times the kit's pitch leave between them."""
    pitch = kit.rule("Cnt.a") + kit.rule("Cnt.b1")
    return round((PITCH_FACTOR * pitch - kit.rule("Cnt.a")) / 2, 3)


def read_ring(spec_path):
    """(cell, kind, net) from a match spec's ring entry."""
    data = read_json(spec_path)
    cell = data.get("cell") if isinstance(data, dict) else None
    if not isinstance(cell, str) or not cell:
        raise CheckError(f"match spec {spec_path} names no cell")
    ring = data.get("ring")
    if not isinstance(ring, dict):
        raise CheckError(f"match spec of {cell} has no ring entry")
    kind, net = ring.get("kind"), ring.get("net")
    if kind not in KINDS:
        raise CheckError(f"ring of {cell}: kind {kind!r} is neither p nor n")
    if net != KINDS[kind]:
        raise CheckError(f"ring of {cell}: a {kind} ring is tied to {KINDS[kind]}, not {net!r}")
    return cell, kind, net


def regions(gds_path, cell_name, kit):
    layout, cell = read_cell(gds_path, cell_name)
    texts = []
    for name in ("Metal1.text", "Metal1.pin"):
        index = layout.find_layer(*kit.layer(name))
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                texts.append((text.string, db.Point(text.x, text.y)))
            shapes.next()
    layers = {name: region(layout, cell, kit, name) for name in ("Activ", "pSD", "NWell", "GatPoly", "Cont", "Metal1")}
    return layers, texts, layout.dbu


def worst_reach_nm(taps, contacts, ceiling_nm):
    """Least growth of the contacts that covers the taps, in nm; None past ceiling_nm."""
    if contacts.is_empty():
        return None
    low, high = 0, ceiling_nm
    if not (taps - contacts.sized(high)).is_empty():
        return None
    while high - low > 1:
        middle = (low + high) // 2
        if (taps - contacts.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def judge(layers, texts, kind, net, limit_um, dbu=0.001):
    """(passed, reason, worst reach in um or None) for one ring."""
    activ, implant, well = layers["Activ"], layers["pSD"], layers["NWell"]
    gates = (activ & layers["GatPoly"]).merged()
    if kind == "p":
        taps = ((activ & implant) - well - layers["GatPoly"]).merged()
        guarded = gates - well
    else:
        taps = ((activ & well) - implant - layers["GatPoly"]).merged()
        guarded = gates & well
    if guarded.is_empty():
        return False, f"no {'NMOS' if kind == 'p' else 'PMOS'} gate for the {kind} ring to guard", None
    if taps.is_empty():
        return False, f"no {kind}+ tap Activ", None

    # closed
    inside = taps.holes().merged()
    open_gates = guarded - inside
    if not open_gates.is_empty():
        box = open_gates.bbox()
        return False, (f"the ring is open: a gate at ({box.center().x * dbu:.2f}, {box.center().y * dbu:.2f}) um "
                       f"lies in no hole of it"), None
    if kind == "n":
        wells = well.interacting(taps)
        if not (guarded - wells).is_empty():
            return False, "a PMOS gate lies in an n-well that the ring does not tie", None

    # contacted along the whole length
    contacts = layers["Cont"] & taps
    limit_nm = int(round(limit_um / dbu))
    worst = worst_reach_nm(taps, contacts, 4 * limit_nm)
    if worst is None:
        return False, f"part of the ring lies more than {4 * limit_um:g} um from every contact, or it has none", None
    worst_um = worst * dbu
    if worst > limit_nm:
        return False, f"part of the ring lies {worst_um:.3f} um from the nearest contact, limit {limit_um:g} um", worst_um

    # tied to its net through Metal1
    metal = layers["Metal1"].interacting(contacts)
    if not (contacts - metal).is_empty():
        return False, "a ring contact has no Metal1 over it", worst_um
    labelled = [point for string, point in texts if string == net]
    for polygon in metal.each():
        if not any(polygon.inside(point) for point in labelled):
            box = polygon.bbox()
            return False, (f"ring Metal1 at ({box.center().x * dbu:.2f}, {box.center().y * dbu:.2f}) um "
                           f"carries no {net} label"), worst_um
    return True, "", worst_um


def check(gds_path, spec_path, kit=None):
    """(passed, line) for one cell."""
    cell = Path(gds_path).stem
    try:
        kit = kit or kit_module.load()
        limit = reach_limit_um(kit)
        cell, kind, net = read_ring(spec_path)
        layers, texts, dbu = regions(gds_path, cell, kit)
        passed, reason, worst = judge(layers, texts, kind, net, limit, dbu)
    except (CheckError, kit_module.KitError) as error:
        return False, f"guard_ring: FAIL {cell}: {error}"
    except Exception as error:
        return False, f"guard_ring: FAIL {cell}: check crashed: {type(error).__name__}: {error}"
    if not passed:
        return False, f"guard_ring: FAIL {cell}: {kind} ring on {net}: {reason}"
    return True, (f"guard_ring: PASS {cell}: {kind} ring on {net} closed, worst reach {worst:.3f} um "
                  f"from a contact, limit {limit:g} um")


def main(argv=None):
    return command_line(argv, "guard_ring", "SPEC_JSON", "a match spec", check)


if __name__ == "__main__":
    sys.exit(main())
