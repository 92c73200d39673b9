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
