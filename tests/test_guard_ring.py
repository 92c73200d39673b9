import json

import klayout.db as db
import pytest

from inulay import kit as kit_module
from inulay.checks import guard_ring

KIT = kit_module.load()
CONTACT = 160


def _layer(layout, name):
    return layout.layer(*KIT.layer(name))


def _band(left, bottom, right, top, half):
    outer = db.Region(db.Box(left - half, bottom - half, right + half, top + half))
    return outer - db.Region(db.Box(left + half, bottom + half, right - half, top - half))


def _perimeter_points(left, bottom, side, step):
    """Contact centres every step nm along the centre line of a square ring, from its lower left corner."""
    points = []
    for index in range(4 * side // step):
        run = index * step
        edge, offset = divmod(run, side)
        points.append([(left + offset, bottom), (left + side, bottom + offset),
                       (left + side - offset, bottom + side), (left, bottom + side - offset)][edge])
    return points


def draw_p_ring(cell, layout, left=0, bottom=0, side=5400, step=540, gap=False, metal_cut=False, label="VSS"):
    """A hand-drawn p+ ring on VSS with an NMOS gate in its middle; gap cuts 1 um out of its right side."""
    right, top = left + side, bottom + side
    cut = db.Region(db.Box(right - 400, bottom + side // 2 - 500, right + 400, bottom + side // 2 + 500))
    activ = _band(left, bottom, right, top, 250)
    implant = _band(left, bottom, right, top, 430)
    metal = _band(left, bottom, right, top, 150)
    contacts = db.Region()
    for x, y in _perimeter_points(left, bottom, side, step):
        contacts.insert(db.Box(x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2))
    if gap:
        activ, implant, metal, contacts = activ - cut, implant - cut, metal - cut, contacts.not_interacting(cut)
    if metal_cut:
        metal = metal - cut
    middle_x, middle_y = left + side // 2, bottom + side // 2
    device = db.Box(middle_x - 1000, middle_y - 500, middle_x + 1000, middle_y + 500)
    cell.shapes(_layer(layout, "Activ")).insert(activ + db.Region(device))
    cell.shapes(_layer(layout, "pSD")).insert(implant)
    cell.shapes(_layer(layout, "Metal1")).insert(metal)
    cell.shapes(_layer(layout, "Cont")).insert(contacts)
    cell.shapes(_layer(layout, "GatPoly")).insert(db.Box(middle_x - 150, middle_y - 800, middle_x + 150, middle_y + 800))
    cell.shapes(_layer(layout, "Metal1.text")).insert(db.Text(label, db.Trans(middle_x, bottom)))


def write(tmp_path, draw, kind="p", net="VSS", name="hand"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    draw(cell, layout)
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))
    spec = tmp_path / f"{name}.json"
    spec.write_text(json.dumps({"cell": name, "ring": {"kind": kind, "net": net}}))
    return gds, spec


def test_limit_follows_the_kit_pitch():
    # contacts at 1.5 times (Cnt.a + Cnt.b1) = 0.54 um leave 0.38 um between them, half of it 0.19 um
    assert guard_ring.reach_limit_um(KIT) == pytest.approx(0.19)


@pytest.mark.parametrize("step, side, passed", [(540, 5400, True), (550, 5500, False), (360, 5400, True)])
def test_contact_step_just_inside_and_just_past_the_limit(tmp_path, step, side, passed):
    gds, spec = write(tmp_path, lambda cell, layout: draw_p_ring(cell, layout, side=side, step=step))
    result, line = guard_ring.check(gds, spec)
    assert result is passed, line
    if not passed:
        assert "0.195 um from the nearest contact" in line


def test_hand_drawn_gap_is_caught(tmp_path):
    gds, spec = write(tmp_path, lambda cell, layout: draw_p_ring(cell, layout, gap=True))
    result, line = guard_ring.check(gds, spec)
    assert not result
    assert "the ring is open" in line


def test_same_ring_without_the_gap_passes(tmp_path):
    gds, spec = write(tmp_path, lambda cell, layout: draw_p_ring(cell, layout))
    assert guard_ring.check(gds, spec)[0]


@pytest.mark.parametrize("steps", [(360, 720), (720, 360)])
def test_worst_of_two_rings_in_both_orders(tmp_path, steps):
    def draw(cell, layout):
        draw_p_ring(cell, layout, left=0, side=5760, step=steps[0])
        draw_p_ring(cell, layout, left=20000, side=5760, step=steps[1])

    gds, spec = write(tmp_path, draw)
    result, line = guard_ring.check(gds, spec)
    assert not result
    assert "0.280 um from the nearest contact" in line


@pytest.mark.parametrize("gaps", [(True, False), (False, True)])
def test_an_open_ring_beside_a_closed_one_in_both_orders(tmp_path, gaps):
    def draw(cell, layout):
        draw_p_ring(cell, layout, left=0, gap=gaps[0])
        draw_p_ring(cell, layout, left=20000, gap=gaps[1])

    gds, spec = write(tmp_path, draw)
    result, line = guard_ring.check(gds, spec)
    assert not result and "the ring is open" in line


def test_cut_metal_leaves_a_piece_without_the_net(tmp_path):
    gds, spec = write(tmp_path, lambda cell, layout: draw_p_ring(cell, layout, metal_cut=True))
    result, line = guard_ring.check(gds, spec)
    assert not result
    assert "a ring contact has no Metal1 over it" in line or "carries no VSS label" in line


def test_ring_labelled_with_another_net_fails(tmp_path):
    gds, spec = write(tmp_path, lambda cell, layout: draw_p_ring(cell, layout, label="VDD"))
    result, line = guard_ring.check(gds, spec)
    assert not result and "carries no VSS label" in line


def test_n_ring_spec_on_a_p_ring_fails(tmp_path):
    gds, spec = write(tmp_path, lambda cell, layout: draw_p_ring(cell, layout), kind="n", net="VDD")
    result, line = guard_ring.check(gds, spec)
    assert not result and "no PMOS gate" in line


@pytest.mark.parametrize("ring, message", [
    (None, "has no ring entry"),
    ({"kind": "q", "net": "VSS"}, "neither p nor n"),
    ({"kind": "p", "net": "VDD"}, "tied to VSS, not 'VDD'"),
])
def test_garbled_ring_entry_fails(tmp_path, ring, message):
    gds, spec = write(tmp_path, lambda cell, layout: draw_p_ring(cell, layout))
    data = {"cell": "hand"}
    if ring is not None:
        data["ring"] = ring
    spec.write_text(json.dumps(data))
    result, line = guard_ring.check(gds, spec)
    assert not result and message in line


def test_missing_and_unreadable_inputs_fail(tmp_path):
    gds, spec = write(tmp_path, lambda cell, layout: draw_p_ring(cell, layout))
    assert "is missing" in guard_ring.check(tmp_path / "none.gds", spec)[1]
    spec_text = spec.read_text()
    spec.write_text(spec_text[:-3])
    assert "not valid JSON" in guard_ring.check(gds, spec)[1]
    spec.write_text(spec_text.replace('"hand"', '"other"'))
    assert "cell other is not in" in guard_ring.check(gds, spec)[1]
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a layout")
    spec.write_text(spec_text)
    assert not guard_ring.check(garbage, spec)[0]


def test_command_line_without_arguments_fails(capsys):
    assert guard_ring.main([]) == 1
    assert "guard_ring: FAIL" in capsys.readouterr().out
