import re

import pytest

from inulay import netlist
from inulay.bias import cells


def test_units_merge_into_m_on_the_kit_device():
    text = netlist.spice(cells.ncore_circuit())
    assert ".subckt nabias_ncore NC X PC S VSS" in text
    assert "XM3 y X S VSS sg13_hv_nmos w=3u l=6u ng=1 m=4" in text
    assert text.rstrip().endswith(".ends nabias_ncore")


def test_every_instance_is_a_kit_device():
    for make_circuit, _ in cells.CELLS.values():
        for line in netlist.spice(make_circuit()).splitlines():
            if line.startswith("X"):
                assert re.search(r" sg13_hv_[np]mos w=", line), line


def test_every_device_is_at_least_3_um():
    for make_circuit, _ in cells.CELLS.values():
        for device in make_circuit().devices:
            assert device.w >= 3 and device.l >= 3


def test_mirror_branches_follow_mr():
    circuit = cells.pmirror_circuit(units=2, mr=4)
    units = {device.name: device.units for device in circuit.devices}
    assert [units[name] for name in ("M6", "M8", "M10", "M12")] == [2, 2, 8, 2]


def test_bad_devices_are_refused():
    with pytest.raises(ValueError):
        netlist.Mos("M1", "njfet", "d", "g", "s", "b", 3, 3)
    with pytest.raises(ValueError):
        netlist.Mos("M1", "nmos", "d", "g", "s", "b", 3, 3, units=0)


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
    with pytest.raises(ValueError):
        stack("M15", "nmos", "g", "g", "VSS", "VSS", 3, 10, 0)


def test_instance_with_wrong_net_count_is_refused():
    circuit = cells.ncore_circuit()
    with pytest.raises(ValueError):
        netlist.Instance("nc", circuit, ["a", "b"])


@pytest.mark.parametrize("w, l", [(2.99, 6), (3, 2.99), (3, 10.01)])
def test_sizes_just_outside_the_fitted_range_are_refused(w, l):
    with pytest.raises(ValueError):
        netlist.Mos("M1", "nmos", "d", "g", "s", "b", w, l)


def test_sizes_at_the_edges_are_taken():
    netlist.Mos("M1", "nmos", "d", "g", "s", "b", 3, 3)
    netlist.Mos("M1", "nmos", "d", "g", "s", "b", 3, 10)
