import re

import pytest

from inulay import netlist
from inulay.bias import cells, nabias

SUBCELLS = nabias.subcells(nabias.sizing())


def test_units_merge_into_m_on_the_kit_device():
    text = netlist.spice(cells.ncore_circuit(3, 6, 3, 6, 2))
    assert ".subckt nabias_ncore NC X PC S VSS" in text
    assert "XM3 y X S VSS sg13_hv_nmos w=3u l=6u ng=1 m=4" in text
    assert text.rstrip().endswith(".ends nabias_ncore")


def test_every_instance_is_a_kit_device():
    for circuit in SUBCELLS:
        for line in netlist.spice(circuit).splitlines():
            if line.startswith("X"):
                assert re.search(r" sg13_hv_[np]mos w=", line), line


def test_mirror_branches_follow_mr():
    circuit = cells.pmirror_circuit(3, 6, 3, 6, units=2, mr=4)
    units = {device.name: device.units for device in circuit.devices}
    assert [units[name] for name in ("M6", "M8", "M10", "M12")] == [2, 2, 8, 2]


def test_unknown_device_kind_is_refused():
    with pytest.raises(netlist.SizeError, match="M1: unknown device kind 'njfet'"):
        netlist.Mos("M1", "njfet", "d", "g", "s", "b", 3, 3)


def test_a_size_error_inside_a_cell_names_the_cell_first():
    with pytest.raises(netlist.SizeError, match=r"^mirror_simple_n_smallest M1: W = 10.005 um is out of range"):
        with netlist.in_cell("mirror_simple_n_smallest"):
            netlist.Mos("M1", "nmos", "d", "g", "s", "b", 10.005, 3)


def test_other_errors_pass_through_a_cell_unchanged():
    with pytest.raises(KeyError, match="^'none'$"):
        with netlist.in_cell("cell"):
            raise KeyError("none")


@pytest.mark.parametrize("w, l, message", [
    (1.135, 10, "C1: W = 1.135 um is out of range"),
    (10, 75.005, "C1: L = 75.005 um is out of range"),
    (1.1425, 10, "C1: W = 1.1425 um is off the grid"),
    ("10", 10, "C1: W = '10' is not a number"),
])
def test_mim_plates_outside_the_kit_rules_are_refused(w, l, message):
    with pytest.raises(netlist.SizeError, match=message):
        netlist.Mim("C1", "a", "b", w, l)


def test_mim_plates_at_the_kit_rules_are_taken():
    low, high = netlist.mim_range_um()
    assert (low, high) == (1.14, 75.0)
    netlist.Mim("C1", "a", "b", low, high)
    netlist.Mim("C1", "a", "b", high, low)


def test_bias_cell_lists_every_stack_unit():
    from inulay.bias import nabias

    size = nabias.sizing()
    circuit = nabias.circuit(size)
    names = [device.name for device in circuit.devices]
    assert sum(name.startswith("M14_") for name in names) == size["stack"]["m14_units"]
    assert sum(name.startswith("M15_") for name in names) == size["stack"]["m15_units"]
    for device in circuit.devices:
        if isinstance(device, netlist.Mos):
            assert device.w >= 3 and device.l >= 3
            if device.name.startswith(("M14_", "M15_")):
                assert device.l <= 10 and device.units == 1


def test_bias_cell_repeats_instances_and_puts_no_m_on_them():
    from inulay.bias import nabias

    text = netlist.spice(nabias.circuit())
    for line in text.splitlines():
        if line.startswith("X") and "sg13_hv_" not in line and "cap_cmim" not in line:
            assert "m=" not in line, line
    assert text.count(".subckt nabias_ncore") == 1


def test_stack_chains_its_units():
    from inulay.primitives.stack import stack

    units = stack("M15", "nmos", "g", "g", "VSS", "VSS", 3, 10, 3)
    assert [(unit.d, unit.s) for unit in units] == [("g", "m15_1"), ("m15_1", "m15_2"), ("m15_2", "VSS")]
    with pytest.raises(ValueError, match="M15: a stack needs at least one unit"):
        stack("M15", "nmos", "g", "g", "VSS", "VSS", 3, 10, 0)


def test_instance_with_wrong_net_count_is_refused():
    circuit = SUBCELLS[0]
    with pytest.raises(ValueError):
        netlist.Instance("nc", circuit, ["a", "b"])


@pytest.mark.parametrize("w, l", [(2.995, 6), (10.005, 6), (3, 2.995), (3, 10.005)])
def test_sizes_just_outside_the_range_are_refused(w, l):
    with pytest.raises(netlist.SizeError, match="M1: [WL] = .* out of range; .* from 3 to 10 on the 5 nm grid"):
        netlist.Mos("M1", "nmos", "d", "g", "s", "b", w, l)


def test_sizes_at_the_edges_are_taken():
    for w, l in ((3, 3), (10, 10), (3.335, 9.995), (9.32, 5.41)):
        netlist.Mos("M1", "nmos", "d", "g", "s", "b", w, l)


@pytest.mark.parametrize("w, message", [(3.333, "off the grid"), (3.0001, "off the grid"), ("3", "not a number"),
                                        (None, "not a number"), (True, "not a number"),
                                        (float("nan"), "not finite"), (float("inf"), "not finite")])
def test_garbled_sizes_are_refused_and_name_the_device(w, message):
    with pytest.raises(netlist.SizeError, match=f"M7: W = .*{message}"):
        netlist.Mos("M7", "pmos", "d", "g", "s", "b", w, 6)
    with pytest.raises(netlist.SizeError, match=f"M7: L = .*{message}"):
        netlist.Mos("M7", "pmos", "d", "g", "s", "b", 6, w)


@pytest.mark.parametrize("units", [0, 65, 2.0, "2", True])
def test_unit_counts_are_whole_numbers_in_range(units):
    with pytest.raises(netlist.SizeError, match="M3: units .* whole number from 1 to 64"):
        netlist.Mos("M3", "nmos", "d", "g", "s", "b", 3, 6, units)
    netlist.Mos("M3", "nmos", "d", "g", "s", "b", 3, 6, 64)


@pytest.mark.parametrize("side", [1.135, 75.005, float("nan"), "40"])
def test_capacitor_plate_is_checked(side):
    with pytest.raises(netlist.SizeError, match="C1: W = .* from 1.14 to 75"):
        netlist.Mim("C1", "su", "VDD", side, 40.0)
    netlist.Mim("C1", "su", "VDD", 1.14, 75.0)


def _startup_devices(size):
    from inulay.bias import nabias

    return {device.name: device for device in nabias.circuit(size).devices}


def test_release_by_x_alone_drops_m16_and_drains_m17_at_su():
    from inulay.bias import nabias

    size = nabias.sizing()
    size["startup"]["release"] = "x"
    devices = _startup_devices(size)
    assert not any(name.startswith("M16") for name in devices)
    assert (devices["M17"].d, devices["M17"].g) == ("su", "x")


def test_committed_release_keeps_m16_and_m17_in_series():
    devices = _startup_devices(None)
    assert devices["M17"].d == "rel"
    assert devices["M16_1"].d == "su" and devices["M16_1"].g == "g"


def test_unknown_release_is_refused_naming_the_devices():
    from inulay.bias import nabias

    size = nabias.sizing()
    size["startup"]["release"] = "pg"
    with pytest.raises(netlist.SizeError, match="M16, M17: release = 'pg'"):
        nabias.circuit(size)


@pytest.mark.parametrize("units, expected", [(0, 0), (1, 1), (3, 3)])
def test_m20_units_set_the_diode_and_zero_leaves_it_out(units, expected):
    from inulay.bias import nabias

    size = nabias.sizing()
    size["startup"]["m20_units"] = units
    assert sum(name.startswith("M20_") for name in _startup_devices(size)) == expected


@pytest.mark.parametrize("units", [-1, 65, 2.5, "3"])
def test_m20_units_outside_the_range_are_refused(units):
    from inulay.bias import nabias

    size = nabias.sizing()
    size["startup"]["m20_units"] = units
    with pytest.raises(netlist.SizeError, match="M20: units"):
        nabias.circuit(size)


def test_precharge_puts_c3_from_vdd_to_g():
    from inulay.bias import nabias

    size = nabias.sizing()
    assert "C3" not in _startup_devices(size)
    size["precharge"] = {"c3_side": 42.0}
    c3 = _startup_devices(size)["C3"]
    assert (c3.plus, c3.minus, c3.w) == ("VDD", "g", 42.0)


def test_every_recorded_startup_attempt_builds():
    from pathlib import Path

    from inulay.bias import nabias

    attempts = sorted(Path(nabias.__file__).with_name("attempts").glob("*.toml"))
    assert len(attempts) == 3
    for path in attempts:
        netlist.spice(nabias.circuit(nabias.sizing(path)))
