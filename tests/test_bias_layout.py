from pathlib import Path

import klayout.db as db
import pytest

from inulay import route
from inulay.bias import layout as bias_layout
from inulay.bias import nabias

ATTEMPTS = Path(bias_layout.__file__).with_name("attempts")


@pytest.fixture(scope="module")
def top():
    cell = bias_layout.BiasLayout()
    cell.build()
    return cell


def _texts(cell, layer):
    return [shape.text.string for shape in cell.shapes(layer).each() if shape.is_text()]


def test_top_cell_labels_its_ports_and_probed_nets(kit, top):
    metal3 = top.layout.layer(*kit.layer("Metal3.text"))
    labels = _texts(top.cell, metal3)
    assert set(top.circuit.ports) <= set(labels)
    assert set(bias_layout.LABELLED) <= set(labels)
    assert len(labels) == len(set(labels))


def test_placed_sub_cells_carry_no_label(kit, top):
    for part in top.parts.values():
        for name in ("Metal1.text", "Metal3.text", "Metal1.pin", "Metal3.pin"):
            assert top.parts[part.name].builder.cell.shapes(top.layout.layer(*kit.layer(name))).is_empty()


def test_ports_sit_on_metal3_pads(kit, top):
    metal3 = db.Region(top.cell.shapes(top.layout.layer(*kit.layer("Metal3"))))
    for port, (i, j) in top.port_nodes.items():
        pad = db.Box(i * 500 - 500, j * 500 - 250, i * 500 + 500, j * 500 + 250)
        assert (db.Region(pad) - metal3).is_empty(), port


def test_caps_sit_over_their_hosts(top):
    for name, host in bias_layout.CAP_HOSTS.items():
        cap = top.parts[name].builder.cell.bbox().moved(top.offsets[name])
        area = top.parts[host].builder.cell.bbox().moved(top.offsets[host])
        assert area.contains(cap.p1) and area.contains(cap.p2), name


def test_start_up_parts_hold_every_start_up_device():
    bias = nabias.circuit()
    startup = bias_layout.startup_circuit(bias)
    m18 = bias_layout.m18_circuit(bias)
    names = {device.name for device in startup.devices + m18.devices}
    expected = {device.name for device in bias.devices if device.name.startswith(("M1_", "M16_", "M17", "M18",
                                                                                   "M19_", "M20_", "M21_"))}
    assert names == expected
    assert set(startup.ports) == {"PC", "SU", "G", "X", "ARM", "VSS"}
    assert {device.b for device in startup.devices} == {"VSS"}


def test_a_device_that_no_part_holds_is_refused():
    with pytest.raises(ValueError, match="C3"):
        bias_layout.BiasLayout(nabias.sizing(ATTEMPTS / "release_by_x_precharge.toml")).build()


def test_pin_with_a_taken_neighbour_is_not_free():
    assert bias_layout.BiasLayout._pin_free({}, 10, 10)
    for state in [(11, 11, route.METAL3), (9, 10, route.METAL3), (10, 9, route.METAL2)]:
        assert not bias_layout.BiasLayout._pin_free({state: "x"}, 10, 10)
    # Metal2 two nodes off is no concern of the pin
    assert bias_layout.BiasLayout._pin_free({(10, 12, route.METAL2): "x"}, 10, 10)


@pytest.fixture
def fresh():
    cell = bias_layout.BiasLayout()
    for part in cell._parts():
        part.builder.build(list(part.nets))
        cell.parts[part.name] = part
    cell._floorplan()
    return cell


def _cap_offset_steps(cell, name):
    return cell.offsets[name].x // 500, cell.offsets[name].y // 500


def test_cap_takes_the_nearest_place_with_free_pins(fresh):
    fresh._place_cap("c2", "m14", {})
    centre = _cap_offset_steps(fresh, "c2")
    # with the plus pin's node taken, the pin must leave the 3 x 3 nodes around it: two steps
    i, j = fresh._node("c2", fresh.parts["c2"].builder.pins["PLUS"])
    fresh._place_cap("c2", "m14", {(i, j, route.METAL3): "other"})
    moved = _cap_offset_steps(fresh, "c2")
    assert abs(moved[0] - centre[0]) + abs(moved[1] - centre[1]) == 2


def test_cap_with_no_free_place_is_refused(fresh):
    everywhere = {(i, j, layer): "other" for i in range(-10, 400) for j in range(-10, 400)
                  for layer in (route.METAL2, route.METAL3)}
    with pytest.raises(route.RouteError, match="c2"):
        fresh._place_cap("c2", "m14", everywhere)
