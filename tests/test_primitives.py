import pytest

from inulay.netlist import SizeError
from inulay import kit as kit_module
from inulay.primitives import capacitor, matched, mirror, pair, ring, stack, widlar


def nets(circuit):
    return {device.name: (device.d, device.g, device.s, device.b, device.units) for device in circuit.devices}


def test_simple_mirror_joins_both_gates_at_the_input():
    found = nets(mirror.simple("pmos", 3, 3, 1, 4))
    assert found == {"M1": ("IN", "IN", "VDD", "VDD", 1), "M2": ("OUT", "IN", "VDD", "VDD", 4)}


def test_cascode_mirror_stacks_two_diodes_on_the_input():
    found = nets(mirror.cascode("nmos", 3, 3, 4, 4, 1, 2))
    assert found["M1"][:3] == ("a", "a", "VSS") and found["M3"][:3] == ("IN", "IN", "a")
    assert found["M2"][:3] == ("b", "a", "VSS") and found["M4"][:3] == ("OUT", "IN", "b")


def test_wide_swing_mirror_draws_its_own_bias_diode():
    found = nets(mirror.wide_swing("nmos", 10, 3, 10, 3, 3, 3, 1, 2, bias_units=2))
    assert found["M5"] == ("BIAS", "BIAS", "VSS", "VSS", 2)
    assert found["M1"][:3] == ("a", "IN", "VSS") and found["M3"][:3] == ("IN", "BIAS", "a")
    assert found["M4"][:3] == ("OUT", "BIAS", "b")


def test_pair_shares_its_source():
    found = nets(pair.circuit("nmos", 3, 3, 2))
    assert found == {"M1": ("D1", "INP", "TAIL", "VSS", 2), "M2": ("D2", "INN", "TAIL", "VSS", 2)}


def test_stack_chains_units_from_d_to_s():
    chain = stack.circuit("nmos", 3, 10, 3)
    assert [(device.d, device.s) for device in chain.devices] == [("D", "m1_1"), ("m1_1", "m1_2"), ("m1_2", "S")]


def test_matched_array_gives_each_device_its_drain_and_gate():
    array = matched.circuit("pmos", 5, 5, [2, 2, 4])
    assert array.ports == ["D1", "G1", "D2", "G2", "D3", "G3", "S", "VDD"]
    assert nets(array)["M3"] == ("D3", "G3", "S", "VDD", 4)


def test_ring_guards_one_device_whose_terminals_are_ports():
    guarded = ring.circuit("n", 3, 3, 2)
    assert guarded.ports == ["D", "G", "S", "VDD"] and nets(guarded) == {"M1": ("D", "G", "S", "VDD", 2)}


@pytest.mark.parametrize("make, message", [
    (lambda: mirror.simple("nmos", 3, 3, 0, 2), "mirror_simple M1: units = 0 is out of range"),
    (lambda: mirror.simple("nmos", 3, 3, 1, 17), "mirror_simple M2: units = 17 is out of range"),
    (lambda: mirror.simple("njfet", 3, 3, 1, 2), "mirror_simple: kind = 'njfet'"),
    (lambda: mirror.simple("nmos", 2.995, 3, 1, 2), "mirror_simple M1: W = 2.995 um is out of range"),
    (lambda: mirror.simple("nmos", 3, 10.005, 1, 2), "mirror_simple M1: L = 10.005 um is out of range"),
    (lambda: mirror.simple("nmos", 10.005, 3, 1, 2, name="mirror_simple_n_smallest"),
     "mirror_simple_n_smallest M1: W = 10.005 um is out of range"),
    (lambda: mirror.cascode("pmos", 3, 3, 3.333, 3, 1, 2), "mirror_cascode M3: W = 3.333 um is off the grid"),
    (lambda: mirror.wide_swing("nmos", 3, 3, 3, 3, 3, 3, 1, 2, bias_units=0), "mirror_wide_swing M5: units"),
    (lambda: mirror.wide_swing("nmos", 3, 3, 3, 3, 10.005, 3, 1, 2),
     "mirror_wide_swing M5: W = 10.005 um is out of range"),
    (lambda: pair.circuit("nmos", 3, 10.005, 2), "diff_pair M1: L = 10.005 um is out of range"),
    (lambda: stack.circuit("nmos", 3, 10, 1), "long_l_stack M1: units = 1 is out of range"),
    (lambda: stack.circuit("nmos", 3, 10, 129), "long_l_stack M1: units = 129 is out of range"),
    (lambda: stack.circuit("nmos", 10.005, 10, 2), "long_l_stack M1_1: W = 10.005 um is out of range"),
    (lambda: matched.circuit("nmos", 3, 3, [2]), "it must list the units of 2 to 4 devices"),
    (lambda: matched.circuit("nmos", 3, 3, [2, 2, 2, 2, 2]), "it must list the units of 2 to 4 devices"),
    (lambda: matched.circuit("nmos", 3, 3, "2, 2"), "it must list the units of 2 to 4 devices"),
    (lambda: matched.circuit("nmos", 3, 2.995, [2, 2]), "matched_array M1: L = 2.995 um is out of range"),
    (lambda: ring.circuit("q", 3, 3), "guard ring: kind = 'q'"),
    (lambda: ring.circuit("p", 3, 10.005), "guard_ring_p M1: L = 10.005 um is out of range"),
    (lambda: capacitor.circuit(2.995, 10), "capacitor C1: W = 2.995 um is out of range"),
    (lambda: capacitor.circuit(10, 75.005), "capacitor C1: L = 75.005 um is out of range"),
    (lambda: capacitor.circuit(10.001, 10), "capacitor C1: W = 10.001 um is off the grid"),
    (lambda: ring.circuit("p", 3, 3, 9), "guard_ring_p M1: units = 9 is out of range"),
])
def test_sizes_outside_the_range_are_refused_naming_the_cell_and_device(make, message):
    with pytest.raises(SizeError, match=message):
        make()


@pytest.mark.parametrize("make, message", [
    (lambda: mirror.layout(mirror.simple("nmos", 3, 3, 1, 1)),
     "mirror_simple M1, M2: units M1 1, M2 1 in 1 row.*: one row takes one odd count at most, since only its "
     "middle unit has no mirror image, and M1 and M2 are odd"),
    (lambda: mirror.layout(mirror.simple("nmos", 3, 3, 1, 2), rows=2),
     "2 rows take only even counts, since each unit has a mirror image about the array's centre, and M1 is odd"),
    (lambda: mirror.layout(mirror.simple("nmos", 3, 3, 2, 1), rows=2), "and M2 is odd"),
    (lambda: mirror.layout(mirror.cascode("nmos", 3, 3, 3, 3, 1, 3), rows=2), "and M1 and M2 are odd"),
    (lambda: mirror.layout(mirror.simple("nmos", 3, 3, 1, 2), rows=3), "rows = 3 is out of range"),
    (lambda: mirror.layout(mirror.simple("nmos", 3, 3, 1, 2), rows=0), "rows = 0 is out of range"),
    (lambda: mirror.layout(mirror.simple("nmos", 3, 3, 1, 2), rows="2"), "rows = '2' is not a whole number"),
    (lambda: mirror.layout(mirror.simple("nmos", 3, 3, 1, 2), rows=None), "rows = None is not a whole number"),
    (lambda: pair.layout(pair.circuit("nmos", 3, 3, 3)), "diff_pair M1, M2: units M1 3, M2 3 in 1 row"),
    (lambda: pair.layout(pair.circuit("nmos", 3, 3, 3), rows=2), "2 rows take only even counts"),
    (lambda: matched.layout(matched.circuit("nmos", 3, 3, [2, 4]), order="interdigitated"),
     "two devices of equal counts"),
    (lambda: matched.layout(matched.circuit("nmos", 3, 3, [2, 2, 2]), order="interdigitated"),
     "two devices of equal counts"),
    (lambda: matched.layout(matched.circuit("nmos", 3, 3, [2, 2]), order="spiral"),
     "matched_array M1, M2: order = 'spiral'; it must be common_centroid or interdigitated"),
    (lambda: matched.layout(matched.circuit("nmos", 3, 3, [2, 2]), order=None), "order = None"),
    (lambda: stack.layout(stack.circuit("nmos", 3, 10, 8), rows=5),
     "long_l_stack M1: rows = 5 is out of range; rows must be a whole number from 1 to 4, a stack takes at most "
     "units / 2 rows"),
    (lambda: stack.layout(stack.circuit("nmos", 3, 10, 2), rows=2), "rows = 2 is out of range.* from 1 to 1"),
    (lambda: stack.layout(stack.circuit("nmos", 3, 10, 7), rows=2),
     "long_l_stack M1: 7 units in 2 rows: every row holds the same count of units, so 7 units can't fill 2 rows"),
    (lambda: stack.layout(stack.circuit("nmos", 3, 10, 9), rows=2.0), "rows = 2.0 is not a whole number"),
])
def test_layout_options_that_the_units_cannot_take_are_refused_stating_the_rule(make, message):
    with pytest.raises(SizeError, match=message):
        make()


@pytest.mark.parametrize("units, rows", [(8, 4), (9, 3), (7, 1), (2, 1), (128, 64)])
def test_stack_takes_up_to_half_its_units_in_rows(units, rows):
    stack.layout(stack.circuit("nmos", 3, 10, units), rows=rows)


def test_layout_options_stay_off_the_schematic():
    for circuit in (mirror.simple("nmos", 3, 3, 1, 1), pair.circuit("nmos", 3, 3, 3),
                    stack.circuit("nmos", 3, 10, 7), matched.circuit("nmos", 3, 3, [2, 4, 1])):
        assert not hasattr(circuit, "rows") and not hasattr(circuit, "order")


def test_stack_places_its_units_without_dummies():
    from inulay import placement

    chain = stack.circuit("nmos", 3, 3, 6)
    drawn = stack.layout(chain, rows=2)
    drawn.build(chain.ports)
    placed = [name for name, _, _ in drawn.placed]
    assert placement.DUMMY not in placed and sorted(placed) == sorted(device.name for device in chain.devices)
    assert drawn.groups == []


@pytest.mark.parametrize("low, high", [(1, 2), (2, 1)])
def test_one_odd_count_in_one_row_is_taken_in_both_orders(low, high):
    mirror.simple("nmos", 3, 3, low, high)
    matched.circuit("nmos", 3, 3, [low, high])


def test_largest_legal_mirror_builds():
    big = mirror.simple("pmos", 10, 10, 16, 16)
    drawn = mirror.layout(big, rows=2)
    drawn.build(big.ports)
    assert drawn.cell.dbbox().width() > 0


def test_capacitor_comes_down_to_two_metal3_pins():
    import klayout.db as db

    cap = capacitor.circuit(15.7, 15.7)
    drawn = capacitor.layout(cap)
    drawn.build(cap.ports)
    kit = kit_module.load()

    def shapes(name):
        return db.Region(drawn.cell.begin_shapes_rec(drawn.layout.layer(*kit.layer(name))))

    assert shapes("TopVia1").count() == 1 and shapes("Via3").count() == 2 and shapes("Via4").count() == 2
    labels = {shape.text.string for shape in drawn.cell.shapes(drawn.layout.layer(*kit.layer("Metal3.text"))).each()}
    assert labels == {"PLUS", "MINUS"}
    # the TopVia1 island and the bottom plate's strap
    island = shapes("Metal5").merged()
    assert island.count() == 2


@pytest.mark.parametrize("units, rows", [(64, 8), (100, 10), (7, 1), (12, 3), (2, 1)])
def test_bias_cell_stacks_take_the_most_even_rows_up_to_a_square(units, rows):
    from inulay.bias import cells

    assert cells.square_rows(units) == rows
    drawn = cells.stack_layout(cells.stack_circuit("nabias_m14", 3, 10, units))
    assert drawn.blocks[0].rows == rows


def test_bias_cell_stacks_follow_the_sizing():
    from inulay.bias import nabias

    size = nabias.sizing()
    m14, m15 = nabias.stacks(size)
    assert len(m14.devices) == size["stack"]["m14_units"] and len(m15.devices) == size["stack"]["m15_units"]
    assert all(device.l == size["stack"]["unit_l"] for device in m14.devices + m15.devices)


def test_cascode_output_puts_one_cascode_on_m2():
    found = nets(mirror.cascode_output("nmos", 3, 3, 4, 4, 1, 2))
    assert found == {"M1": ("IN", "IN", "VSS", "VSS", 1), "M2": ("b", "IN", "VSS", "VSS", 2),
                     "M3": ("OUT", "BIAS", "b", "VSS", 2)}
    assert mirror.cascode_output("pmos", 3, 3, 4, 4, 1, 2).ports == ["IN", "OUT", "BIAS", "VDD"]


def test_widlar_puts_r1_between_m2s_source_and_the_rail():
    from inulay.netlist import spice

    drawn = widlar.widlar("pmos", 5, 5, 1, 4, 0.5, 20, segments=3)
    m2 = drawn.device("M2")
    assert (m2.d, m2.g, m2.s, m2.b, m2.units) == ("OUT", "IN", "s2", "VDD", 4)
    assert drawn.device("R1").nets() == {"plus": "s2", "minus": "VDD", "bulk": "VDD"}
    lines = [line for line in spice(drawn).splitlines() if line.startswith("XR1")]
    assert lines == ["XR1_1 s2 r1_1 VDD rhigh w=0.5u l=20u b=0", "XR1_2 r1_1 r1_2 VDD rhigh w=0.5u l=20u b=0",
                     "XR1_3 r1_2 VDD VDD rhigh w=0.5u l=20u b=0"]


@pytest.mark.parametrize("make, message", [
    (lambda: widlar.widlar("nmos", 3, 3, 1, 2, 0.495, 10), "mirror_widlar R1: W = 0.495 um is out of range; W must "
                                                          "be a number of um from 0.5 to 2"),
    (lambda: widlar.widlar("nmos", 3, 3, 1, 2, 2.005, 10), "mirror_widlar R1: W = 2.005 um is out of range"),
    (lambda: widlar.widlar("nmos", 3, 3, 1, 2, 0.5, 0.955), "mirror_widlar R1: L = 0.955 um is out of range; L must "
                                                           "be a number of um from 0.96 to 50"),
    (lambda: widlar.widlar("nmos", 3, 3, 1, 2, 0.5, 50.005), "mirror_widlar R1: L = 50.005 um is out of range"),
    (lambda: widlar.widlar("nmos", 3, 3, 1, 2, 0.5, 10.001), "mirror_widlar R1: L = 10.001 um is off the grid"),
    (lambda: widlar.widlar("nmos", 3, 3, 1, 2, 0.5, 10, 0), "mirror_widlar R1: segments = 0 is out of range; "
                                                           "segments must be a whole number from 1 to 16"),
    (lambda: widlar.widlar("nmos", 3, 3, 1, 2, 0.5, 10, 17), "mirror_widlar R1: segments = 17 is out of range"),
    (lambda: widlar.widlar("nmos", 3, 3, 1, 2, 0.5, 10, 2.0), "mirror_widlar R1: segments = 2.0 is not a whole"),
    (lambda: widlar.widlar("nmos", 2.995, 3, 1, 2, 0.5, 10), "mirror_widlar M1: W = 2.995 um is out of range"),
    (lambda: widlar.widlar("nmos", 3, 3, 1, 17, 0.5, 10), "mirror_widlar M2: units = 17 is out of range"),
    (lambda: widlar.widlar("pnp", 3, 3, 1, 2, 0.5, 10), "mirror_widlar: kind = 'pnp'"),
    (lambda: mirror.cascode_output("nmos", 3, 3, 10.005, 3, 1, 2),
     "mirror_cascode_output M3: W = 10.005 um is out of range"),
    (lambda: mirror.cascode_output("pmos", 3, 3, 3, 3, 1, 0), "mirror_cascode_output M2: units = 0 is out of range"),
])
def test_new_mirror_sizes_outside_the_range_are_refused_naming_the_cell_and_device(make, message):
    with pytest.raises(SizeError, match=message):
        make()


def test_new_mirror_layout_options_that_the_units_cannot_take_are_refused():
    with pytest.raises(SizeError, match="mirror_widlar M1, M2: units M1 1, M2 3 in 1 row"):
        widlar.layout(widlar.widlar("nmos", 3, 3, 1, 3, 0.5, 10))
    with pytest.raises(SizeError, match="mirror_cascode_output M1, M2: units M1 2, M2 3 in 2 row"):
        mirror.layout(mirror.cascode_output("nmos", 3, 3, 3, 3, 2, 3), rows=2)


@pytest.mark.parametrize("segments, ends", [(1, ((0, 0), (0, 1))), (2, ((0, 0), (1, 0))), (3, ((0, 0), (2, 1))),
                                            (4, ((0, 0), (3, 0)))])
def test_resistor_ends_are_the_pins_that_the_serial_segments_leave_free(segments, ends):
    assert widlar.free_ends(widlar.widlar("nmos", 3, 3, 1, 2, 0.5, 10, segments).device("R1")) == ends


@pytest.mark.parametrize("segments", [1, 2, 3])
def test_widlar_router_pads_sit_on_r1s_free_pins(segments):
    import klayout.db as db

    drawn_circuit = widlar.widlar("nmos", 3, 3, 1, 2, 0.5, 7.005, segments)
    drawn = widlar.layout(drawn_circuit)
    drawn.build(drawn_circuit.ports)
    metal = db.Region(drawn.cell.begin_shapes_rec(drawn.library.index("Metal1"))).merged()
    pins = db.Region(drawn.cell.begin_shapes_rec(drawn.library.index("Metal1.pin")))
    for (i, j), _ in drawn.resistor_pins:
        pad = db.Box(i * 500 - 145, j * 500 - 145, i * 500 + 145, j * 500 + 145)
        assert not (pins & db.Region(pad)).is_empty()
        assert (db.Region(pad) - metal).is_empty()
    # the router lands a Via1 on both ends
    assert len(drawn.resistor_pins) == 2 and all(node in drawn.result.via1 for node, _ in drawn.resistor_pins)


def test_tall_r1_beside_two_rows_gets_a_tie_row_that_stops_short_of_it():
    import klayout.db as db

    drawn_circuit = widlar.widlar("pmos", 10, 10, 16, 16, 2, 50, 16)
    drawn = widlar.layout(drawn_circuit, rows=2)
    drawn.build(drawn_circuit.ports)
    assert len(drawn.tie_rows) == 1
    y = drawn.tie_rows[0]
    tie = [shape.box for shape in drawn.cell.shapes(drawn.library.index("Activ")).each()
           if shape.is_box() and shape.box.bottom < y < shape.box.top and shape.box.height() < 1000]
    assert len(tie) == 1 and tie[0].left == drawn.ring.left and tie[0].right < drawn.resistor_left


def test_new_mirror_types_have_five_cases_or_more_in_both_kinds():
    from inulay import cases

    for kind in ("cascode_output", "widlar"):
        found = [entry for entry in cases.read(cases.MIRRORS) if entry["type"] == kind]
        assert len(found) >= 5 and {entry["kind"] for entry in found} == {"nmos", "pmos"}


def test_a_resistor_other_than_rhigh_is_refused():
    from inulay.netlist import Resistor

    with pytest.raises(SizeError, match="R1: resistor model 'rppd'; only rhigh is drawn"):
        Resistor("R1", "a", "b", "VSS", 0.5, 10.0, 1, "rppd")
