import math
import re

import numpy as np
import pytest

from inulay import netlist
from inulay.bias import measure, nabias, sim
from inulay.bias.measure import MeasureError

ROOT = sim.ROOT


def write(path, text):
    path.write_text(text)
    return path


# tables and logs

def test_table_reads_named_columns(tmp_path):
    table = measure.read_table(write(tmp_path / "t.txt", "temp-sweep i(vsense)\n27 3e-9\n26 2.9e-9\n"))
    assert list(measure.column(table, "i(vsense)")) == [3e-9, 2.9e-9]


@pytest.mark.parametrize("text", ["", "a b\n", "a b\n1 x\n", "a b\n1 2 3\n", "a b\n1 nan\n"])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "t.txt", text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_table(tmp_path / "none.txt")


def test_ambiguous_column_fails(tmp_path):
    table = measure.read_table(write(tmp_path / "t.txt", "i(a) i(ab)\n1 2\n"))
    with pytest.raises(MeasureError):
        measure.column(table, "i(a")


def test_transient_op_fallback_is_refused():
    log = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(MeasureError, match="transient"):
        measure.check_log(log)


def test_empty_log_is_refused():
    with pytest.raises(MeasureError):
        measure.check_log("")


def test_clean_log_passes():
    measure.check_log("Note: Starting source stepping\nNote: Source stepping completed\n")


# hold of an operating point

def _point(iout=3.5e-9, idd=-28e-9, rows=1):
    """A continuation whose earlier points carry other currents, so the point held can be told apart."""
    scale = np.linspace(1 + 0.1 * (rows - 1), 1, rows)
    return {"temp-sweep": np.linspace(27, 27 - (rows - 1), rows), "i(vsense)": iout * scale, "i(vdd)": idd * scale}


def _held(point, moves=(), times=None):
    """The point's currents held for HOLD_TIME, each (name, share, index) of moves shifting one sample."""
    times = np.linspace(0, measure.HOLD_TIME, 101) if times is None else np.asarray(times, dtype=float)
    held = {"time": times}
    for name in ("i(vsense)", "i(vdd)"):
        held[name] = np.full(times.size, point[name][-1])
    for name, share, index in moves:
        held[name][index] *= 1 + share
    return held


@pytest.mark.parametrize("name", ["i(vsense)", "i(vdd)"])
@pytest.mark.parametrize("sign", [1, -1])
def test_hold_just_past_its_tolerance_fails(name, sign):
    point = _point()
    with pytest.raises(MeasureError, match=re.escape(name)):
        measure.check_hold(point, _held(point, [(name, sign * 1.01 * measure.HOLD_TOLERANCE, 50)]))
    measure.check_hold(point, _held(point, [(name, sign * 0.99 * measure.HOLD_TOLERANCE, 50)]))


@pytest.mark.parametrize("order", [1, -1])
def test_hold_takes_the_largest_move_wherever_it_falls(order):
    point = _point()
    small, large = 0.5 * measure.HOLD_TOLERANCE, 1.5 * measure.HOLD_TOLERANCE
    moves = [("i(vsense)", share, index) for share, index in zip((small, large)[::order], (10, 90))]
    with pytest.raises(MeasureError, match="does not hold"):
        measure.check_hold(point, _held(point, moves))


def test_hold_judges_the_last_point_of_the_continuation():
    point = _point(rows=3)
    measure.check_hold(point, _held(point))
    first = {name: values[:1] for name, values in point.items()}
    with pytest.raises(MeasureError, match="does not hold"):
        measure.check_hold(point, _held(first))


def test_valid_point_of_a_faulted_cell_holds():
    # the start-up cap shorted: 6.75 uA out, 160 uA from the supply, far from (3 + mr) x Iout
    point = _point(iout=6.75e-6, idd=-160e-6)
    measure.check_hold(point, _held(point))


@pytest.mark.parametrize("times, message", [
    (np.linspace(0, 0.5e-3, 51), "not from 0"),
    (np.linspace(1e-6, 1e-3, 51), "not from 0"),
    (np.array([0.0, 0.5e-3, 0.5e-3, 1e-3]), "do not increase"),
    (np.array([0.0]), "do not increase"),
])
def test_short_or_garbled_hold_fails(times, message):
    point = _point()
    with pytest.raises(MeasureError, match=message):
        measure.check_hold(point, _held(point, times=times))


def test_hold_without_a_current_of_the_point_fails():
    point = _point()
    held = _held(point)
    del held["i(vdd)"]
    with pytest.raises(MeasureError, match="i\\(vdd\\)"):
        measure.check_hold(point, held)


def test_point_without_currents_fails():
    with pytest.raises(MeasureError, match="no current"):
        measure.check_hold({"temp-sweep": np.array([27.0])}, _held(_point()))


def test_hold_parameter_is_the_same_on_either_netlist():
    assert measure.hold_parameter("v(x1.xnc.y)") == measure.hold_parameter("V(x1.xnc_y)") == "at_x1_xnc_y"
    for name in ("i(vdd)", "v()", "x1.g"):
        with pytest.raises(MeasureError):
            measure.hold_parameter(name)


HOLD_TABLE = "temp-sweep i(vsense) i(vdd) v(x1.g) v(x1.xnc_y)\n27 3.5e-9 -28e-9 0.93 0.42\n26 3.4e-9 -27e-9 0.94 0.43\n"


DECK = "nabias dc\n.control\ndc temp 27 27 1\n.endc\n"


def test_hold_script_sets_each_node_and_runs_at_the_point(tmp_path):
    script = measure.hold_script(write(tmp_path / "dc.txt", HOLD_TABLE), DECK).splitlines()
    assert script[0] == "*ng_script"
    assert "alterparam at_x1_g = 0.94" in script and "alterparam at_x1_xnc_y = 0.43" in script
    assert script.index("alterparam hold = 1") < script.index("reset") < script.index("set temp=26")
    assert "save i(vsense) i(vdd)" in script
    assert f"tran {measure.HOLD_STEP:g} {measure.HOLD_TIME:g} 0 {measure.HOLD_STEP:g}" in script
    assert "wrdata hold_dc.txt i(vsense) i(vdd)" in script
    assert script[-1] == "alterparam hold = 0" and script.count("reset") == 1


@pytest.mark.parametrize("text, message", [
    ("temp-sweep i(vsense) i(vdd)\n27 3.5e-9 -28e-9\n", "no node voltage"),
    ("temp-sweep v(x1.g)\n27 0.93\n", "no current"),
    ("i(vsense) v(x1.g)\n3.5e-9 0.93\n", "temp-sweep"),
    ("temp-sweep i(vsense) v(x1.g)\n27 x 0.93\n", "not numeric"),
])
def test_hold_script_of_a_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        measure.hold_script(write(tmp_path / "dc.txt", text), DECK)


def test_hold_makes_the_decks_alters_again_after_its_reset(tmp_path):
    deck = ("nabias dc\n.control\nalterparam held = 1\nreset\nalter @n.x1.xm3.nsg13_hv_nmos[delvto] = 0.0002\n"
            "altermod @nch[vth0] = 0.4\ndc temp 27 27 1\n.endc\n")
    script = measure.hold_script(write(tmp_path / "dc.txt", HOLD_TABLE), deck).splitlines()
    alter = script.index("alter @n.x1.xm3.nsg13_hv_nmos[delvto] = 0.0002")
    assert script.index("reset") < alter < script.index("altermod @nch[vth0] = 0.4") < script.index("set temp=26")


def test_hold_refuses_a_deck_that_resets_after_an_alter(tmp_path):
    deck = "nabias dc\n.control\nalter @vdd[dc] = 3\nreset\ndc temp 27 27 1\n.endc\n"
    with pytest.raises(MeasureError, match="resets after 'alter @vdd"):
        measure.hold_script(write(tmp_path / "dc.txt", HOLD_TABLE), deck)


@pytest.mark.parametrize("argv", [["hold", "dc.txt"], ["hold"], ["hold", "dc.txt", "dc.txt"]])
def test_hold_without_its_table_leaves_no_script(tmp_path, monkeypatch, argv):
    monkeypatch.chdir(tmp_path)
    write(tmp_path / "hold.cir", "*ng_script\nalterparam hold = 1\n")
    assert measure.main(argv) != 0
    assert not (tmp_path / "hold.cir").exists()


def test_hold_script_is_written_into_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path / "dc.txt", HOLD_TABLE)
    write(tmp_path / "run.sp", DECK)
    assert measure.main(["hold", "dc.txt"]) == 0
    assert "wrdata hold_dc.txt" in (tmp_path / "hold.cir").read_text()
    (tmp_path / "run.sp").unlink()
    assert measure.main(["hold", "dc.txt"]) == 1
    assert not (tmp_path / "hold.cir").exists()


# slope

def test_slope_of_a_known_line_in_any_order():
    temperatures = np.arange(-20, 86)
    currents = 3.5e-9 + 10e-12 * (temperatures - 27)
    assert measure.slope(temperatures, currents) == pytest.approx(10e-12, rel=1e-9)
    order = np.random.default_rng(1).permutation(temperatures.size)
    assert measure.slope(temperatures[order], currents[order]) == pytest.approx(10e-12, rel=1e-9)


def test_slope_keeps_its_sign():
    temperatures = np.array([-20.0, 27.0, 85.0])
    assert measure.slope(temperatures, 3e-9 - 1e-11 * temperatures) < 0


@pytest.mark.parametrize("temperatures, currents", [([27], [3e-9]), ([27, 27], [3e-9, 3.1e-9]), ([1, 2], [1])])
def test_slope_needs_a_sweep(temperatures, currents):
    with pytest.raises(MeasureError):
        measure.slope(temperatures, currents)


# settling, held against made waveforms with known answers

def exponential(final=3.5e-9, start=0.0, tau=0.4e-3, end=6e-3, points=6001):
    times = np.linspace(0, end, points)
    return times, final + (start - final) * np.exp(-times / tau)


def test_settling_of_an_exponential_matches_its_formula():
    times, values = exponential()
    expected = 0.4e-3 * math.log(1 / 0.05)
    assert measure.settling_time(times, values, 3.5e-9) == pytest.approx(expected, rel=1e-3)


def test_settling_from_above_matches_its_formula():
    times, values = exponential(start=10e-9)
    expected = 0.4e-3 * math.log((10e-9 - 3.5e-9) / (0.05 * 3.5e-9))
    assert measure.settling_time(times, values, 3.5e-9) == pytest.approx(expected, rel=1e-3)


def test_settling_counts_from_the_start_of_the_ramp():
    times, values = exponential()
    shifted = measure.settling_time(times + 1e-3, values, 3.5e-9, start=1e-3)
    assert shifted == pytest.approx(measure.settling_time(times, values, 3.5e-9), rel=1e-9)


def test_samples_before_the_start_are_dropped():
    times, values = exponential()
    later = np.concatenate([[0.0, 0.5e-3], times + 1e-3])
    waveform = np.concatenate([[0.0, 9e-9], values])
    assert measure.settling_time(later, waveform, 3.5e-9, start=1e-3) == pytest.approx(
        measure.settling_time(times, values, 3.5e-9), rel=1e-9)


def test_last_excursion_counts_not_the_first_entry():
    times = np.linspace(0, 6e-3, 601)
    values = np.full(times.size, 3.5e-9)
    values[times < 1e-3] = 0.0
    values[(times > 2e-3) & (times < 2.5e-3)] = 4.0e-9
    assert measure.settling_time(times, values, 3.5e-9) == pytest.approx(2.5e-3, abs=2e-5)


def test_ending_outside_the_band_gives_no_value():
    times, values = exponential(tau=3e-3)
    assert measure.settling_time(times, values, 3.5e-9) is None


@pytest.mark.parametrize("offset, settles", [(0.0101, False), (0.0099, True)])
def test_end_more_than_1_percent_from_the_op_gives_no_value(offset, settles):
    times, values = exponential()
    final = values[-1] / (1 + offset)
    assert (measure.settling_time(times, values, final) is not None) is settles


def test_cell_stuck_at_zero_gives_no_value():
    times = np.linspace(0, 6e-3, 100)
    assert measure.settling_time(times, np.zeros(times.size), 3.5e-9) is None


@pytest.mark.parametrize("times", [[0, 1e-3, 1e-3], [0, 2e-3, 1e-3], [0]])
def test_garbled_waveform_fails(times):
    with pytest.raises(MeasureError):
        measure.settling_time(times, [3.5e-9] * len(times), 3.5e-9)


# line, noise and compliance

@pytest.mark.parametrize("currents", [[3.50e-9, 3.51e-9, 3.52e-9], [3.52e-9, 3.51e-9, 3.50e-9]])
def test_line_change_takes_the_spread_in_both_orders(currents):
    assert measure.line_change_pct([2.97, 3.3, 3.63], currents) == pytest.approx(100 * 0.02 / 3.51)


def test_line_change_needs_the_nominal_supply():
    with pytest.raises(MeasureError):
        measure.line_change_pct([2.97, 3.63], [3.5e-9, 3.5e-9])


def test_flat_noise_integrates_to_density_times_root_bandwidth():
    frequencies = np.logspace(0, 3, 151)
    rms = measure.integrated_rms(frequencies, np.full(151, 2e-15))
    assert rms == pytest.approx(2e-15 * math.sqrt(999), rel=1e-9)


def test_negative_noise_density_fails():
    with pytest.raises(MeasureError):
        measure.integrated_rms([1, 10], [1e-15, -1e-15])


def test_compliance_finds_both_edges():
    voltages = np.linspace(0, 3.3, 331)
    currents = np.where(voltages < 0.2, 3.5e-9 * voltages / 0.2, 3.5e-9)
    currents = np.where(voltages > 3.0, 3.5e-9 * (1 - (voltages - 3.0)), currents)
    low, high = measure.band(voltages, currents, 0.45)
    assert low == pytest.approx(0.2, abs=0.011)
    assert high == pytest.approx(3.01, abs=0.011)


# transistors of the netlist as run

SCHEMATIC = """* nabias
.subckt nabias_pmirror PG PC NC G OUT VDD
XM6 a6 PG VDD VDD sg13_hv_pmos w=3u l=6u ng=1 m=2
XM8 PG PG VDD VDD sg13_hv_pmos w=3u l=6u ng=1 m=2
XM10 a10 PG VDD VDD sg13_hv_pmos w=3u l=6u ng=1 m=10
XM12 a12 PG VDD VDD sg13_hv_pmos w=3u l=6u ng=1 m=2
XM7 NC PC a6 VDD sg13_hv_pmos w=3u l=6u ng=1 m=2
XM9 PC PC PG VDD sg13_hv_pmos w=3u l=6u ng=1 m=2
XM11 G PC a10 VDD sg13_hv_pmos w=3u l=6u ng=1 m=10
XM13 OUT PC a12 VDD sg13_hv_pmos w=3u l=6u ng=1 m=2
.ends nabias_pmirror

.subckt nabias VDD VSS IOUT
Xpm pg pc nc g IOUT VDD nabias_pmirror
XM14_1 s g m14_1 VSS sg13_hv_nmos w=3u l=10u ng=1 m=1
XM14_2 m14_1 g VSS VSS sg13_hv_nmos w=3u l=10u ng=1 m=1
XM15_1 g g m15_1 VSS sg13_hv_nmos w=3u l=10u ng=1 m=1
XM15_2 m15_1 g VSS VSS sg13_hv_nmos w=3u l=10u ng=1 m=1
XC1 su VDD cap_cmim w=42.2u l=42.2u
XM1_1 pc su VSS VSS sg13_hv_nmos w=3u l=3u ng=1 m=1
XM18 arm VDD VDD VDD sg13_hv_pmos w=3u l=3u ng=1 m=1
XM21_1 pc arm m21_1 VSS sg13_hv_nmos w=3u l=10u ng=1 m=1
XM21_2 m21_1 arm VSS VSS sg13_hv_nmos w=3u l=10u ng=1 m=1
.ends nabias
"""

# flat and renumbered, with units drawn apart, dummies and wiring capacitance
EXTRACTED = """* nabias, extracted by Magic
.subckt nabias VDD VSS IOUT
X0 VSS VSS VSS VSS sg13_hv_nmos ad=1.02p pd=6.68u as=0 ps=0 w=3u l=10u pre_layout=0
X1 xpm_a6 pg VDD VDD sg13_hv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=6u pre_layout=0
X2 m15_1 g VSS VSS sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X3 g g m15_1 VSS sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X4 pg pg VDD VDD sg13_hv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=6u pre_layout=0
X5 s g m14_1 VSS sg13_hv_nmos
+ ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X6 m14_1 g VSS VSS sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X7 VDD VDD VDD VDD sg13_hv_pmos ad=1.02p pd=6.68u as=0 ps=0 w=3u l=6u pre_layout=0
X8 xpm_a10 pg VDD VDD sg13_hv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=6u pre_layout=0
X9 xpm_a10 pg VDD VDD sg13_hv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=6u pre_layout=0
X10 pc su VSS VSS sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=3u pre_layout=0
X11 arm VDD VDD VDD sg13_hv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=3u pre_layout=0
X12 pc arm VSS VSS sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X13 xpm_a12 pg VDD VDD sg13_hv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=6u pre_layout=0
X14 su VDD cap_cmim w=42.2u l=42.2u
X15 g g g VSS sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
Cw0 g VSS 2.1e-15
Cw1 s VSS 1.3e-15
.ends nabias
"""

# the devices that the checks want, as ngspice names them on each netlist
WANTED = {
    "schematic": {"M14_1": "n.x1.xm14_1.nsg13_hv_nmos", "M15_1": "n.x1.xm15_1.nsg13_hv_nmos",
                  "M18": "n.x1.xm18.nsg13_hv_pmos", "M1_1": "n.x1.xm1_1.nsg13_hv_nmos",
                  "M21_1": "n.x1.xm21_1.nsg13_hv_nmos"},
    "extracted": {"M14_1": "n.x1.x5.nsg13_hv_nmos", "M15_1": "n.x1.x3.nsg13_hv_nmos",
                  "M18": "n.x1.x11.nsg13_hv_pmos", "M1_1": "n.x1.x10.nsg13_hv_nmos",
                  "M21_1": "n.x1.x12.nsg13_hv_nmos"},
}
NETLISTS = {"schematic": SCHEMATIC, "extracted": EXTRACTED}
MIRRORS = {
    "schematic": ["n.x1.xpm.xm6.nsg13_hv_pmos", "n.x1.xpm.xm8.nsg13_hv_pmos", "n.x1.xpm.xm10.nsg13_hv_pmos",
                  "n.x1.xpm.xm12.nsg13_hv_pmos"],
    "extracted": ["n.x1.x1.nsg13_hv_pmos", "n.x1.x4.nsg13_hv_pmos", "n.x1.x8.nsg13_hv_pmos",
                  "n.x1.x9.nsg13_hv_pmos", "n.x1.x13.nsg13_hv_pmos"],
}
# the stacks' first units and the mirror sources, found by the same rules as the static bench's devices
M14_1 = measure.Rule("M14_1", "nmos", (("drain", "s"), ("gate", "g")))
M15_1 = measure.Rule("M15_1", "nmos", (("drain", "g"), ("gate", "g"), ("bulk", "vss")), (("source", "vss"),))
MIRROR_SOURCES = measure.Rule("a PMOS mirror device on VDD", "pmos", (("gate", "pg"), ("source", "vdd")))
RULES = {"M14_1": M14_1, "M15_1": M15_1, "M18": measure.M18, "M1_1": measure.M1_1, "M21_1": measure.M21_1}


def test_schematic_nets_below_the_cell_take_their_instance_path():
    devices = {device.name: device for device in measure.transistors(SCHEMATIC, "nabias", "x1")}
    assert len(devices) == 16
    assert devices["n.x1.xpm.xm6.nsg13_hv_pmos"] == measure.Transistor(
        "n.x1.xpm.xm6.nsg13_hv_pmos", "pmos", "xpm.a6", "pg", "vdd", "vdd")
    assert devices["n.x1.xpm.xm13.nsg13_hv_pmos"].drain == "iout"


def test_extracted_continuation_lines_are_joined():
    devices = {device.name: device for device in measure.transistors(EXTRACTED, "nabias", "x2")}
    assert len(devices) == 15
    assert devices["n.x2.x5.nsg13_hv_nmos"] == measure.Transistor(
        "n.x2.x5.nsg13_hv_nmos", "nmos", "s", "g", "m14_1", "vss")


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
@pytest.mark.parametrize("device", sorted(RULES))
def test_each_device_is_found_by_its_nets(netlist, device):
    devices = measure.transistors(NETLISTS[netlist], "nabias", "x1")
    assert measure.pick(devices, RULES[device]).name == WANTED[netlist][device]


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_mirror_sources_take_every_unit(netlist):
    devices = measure.transistors(NETLISTS[netlist], "nabias", "x1")
    assert sorted(device.name for device in measure.every(devices, MIRROR_SOURCES)) == sorted(MIRRORS[netlist])


def _nmos(name, drain, gate, source, bulk="vss"):
    return measure.Transistor(name, "nmos", drain, gate, source, bulk)


@pytest.mark.parametrize("order", [1, -1])
def test_two_candidates_fail_in_either_order(order):
    devices = [_nmos("a", "s", "g", "m14_1"), _nmos("b", "s", "g", "vss")][::order]
    with pytest.raises(MeasureError, match="2 transistors"):
        measure.pick(devices, M14_1)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("twin", [_nmos("twin", "g", "g", "vss"), _nmos("twin", "g", "g", "g"),
                                  _nmos("twin", "g", "g", "m15_1", bulk="g")])
def test_the_one_candidate_is_picked_in_either_order(order, twin):
    # a twin with its source on VSS, a shorted dummy, a twin on another bulk
    devices = [_nmos("real", "g", "g", "m15_1"), twin][::order]
    assert measure.pick(devices, M15_1).name == "real"


def test_pmos_on_the_nets_of_an_nmos_is_not_taken():
    devices = [measure.Transistor("p", "pmos", "s", "g", "m14_1", "vdd")]
    with pytest.raises(MeasureError, match="no transistor is M14_1"):
        measure.pick(devices, M14_1)


def test_no_mirror_source_fails():
    with pytest.raises(MeasureError, match="no transistor"):
        measure.every([_nmos("a", "s", "g", "m14_1")], MIRROR_SOURCES)


@pytest.mark.parametrize("text, message", [
    (".subckt nabias VDD VSS IOUT\nXM1 a b c VSS sg13_hv_nmos w=3u\n", "no .ends"),
    ("+ w=3u\n.subckt nabias VDD VSS IOUT\n.ends\n", "continuation"),
    (".subckt nabias VDD VSS IOUT\nXM1 a b c sg13_hv_nmos w=3u\n.ends\n", "3 nodes"),
    (".subckt nabias VDD VSS IOUT\nX1 VDD VSS IOUT nabias\n.ends\n", "itself"),
    (".subckt inner A B\nXM1 A B B B sg13_hv_nmos\n.ends\n.subckt nabias VDD VSS IOUT\nX1 VDD inner\n.ends\n",
     "1 nodes for the 2 ports"),
    (".subckt other VDD VSS IOUT\nXM1 a b c VSS sg13_hv_nmos\n.ends\n", "no subcircuit nabias"),
    (".subckt nabias VDD VSS IOUT\nXC1 a VDD cap_cmim w=4u l=4u\n.ends\n", "no transistor"),
    (".subckt nabias VDD VSS IOUT\n.subckt inner A\n.ends\n.ends\n", "inside"),
    (".ends\n", "outside"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        measure.transistors(text, "nabias", "x1")


def test_probe_script_sets_every_parameter_of_every_transistor():
    script = measure.probe_script(SCHEMATIC, ["ids", "ide"], ["x1", "x2"])
    lines = script.splitlines()
    assert lines[0] == "*ng_script"
    words = lines[1].split()
    assert words[:4] == ["set", "probes", "=", "("] and words[-1] == ")"
    assert len(words[4:-1]) == 2 * 2 * 16
    assert "@n.x2.xpm.xm6.nsg13_hv_pmos[ide]" in words


def test_probes_are_written_into_the_run_folder(tmp_path, monkeypatch):
    write(tmp_path / "cells.spice", EXTRACTED)
    monkeypatch.chdir(tmp_path)
    assert measure.main(["probes", "ids+ide", "x1"]) == 0
    script = (tmp_path / "probes.cir").read_text()
    assert "@n.x1.x15.nsg13_hv_nmos[ids]" in script and "@n.x1.x15.nsg13_hv_nmos[ide]" in script


@pytest.mark.parametrize("argv", [["probes", "ids", "x1"], ["probes", "ids"]])
def test_probes_without_a_netlist_or_an_instance_fail(tmp_path, monkeypatch, argv):
    monkeypatch.chdir(tmp_path)
    write(tmp_path / "probes.cir", "*ng_script\nset probes = ( )\n")
    assert measure.main(argv) != 0
    assert not (tmp_path / "probes.cir").exists()


# post steps on run folders

def test_post_without_run_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="run.log"):
        measure.run("dc", tmp_path)


def test_post_of_unknown_bench_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.run("nobench", tmp_path)


def _table(path, columns):
    names = list(columns)
    rows = zip(*(np.atleast_1d(columns[name]) for name in names))
    write(path, " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")


def operating_point(folder, name, point, moves=()):
    """The dc table name and its hold, with the point's currents moved as in _held."""
    _table(folder / name, point)
    _table(folder / f"hold_{name}", _held(point, moves))


def dc_folder(folder, temperatures=(27,), iout=3e-9, idd=-24e-9, moves=()):
    point = _point(iout, idd, len(temperatures))
    point["temp-sweep"] = np.array(temperatures, dtype=float)
    operating_point(folder, "dc.txt", point, moves)
    write(folder / "run.log", "Doing analysis at TEMP = 27.000000\n")
    return folder


def test_dc_post_reads_the_last_point(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    assert measure.run("dc", dc_folder(tmp_path, [27, 3, -20])) == {"iref_na": pytest.approx(3.0)}


def test_dc_post_refuses_a_sweep_short_of_its_temperature(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    with pytest.raises(MeasureError, match="continuation"):
        measure.run("dc", dc_folder(tmp_path, [27, 3, -19]))


def test_dc_post_of_a_faulted_cell_reads_its_point(tmp_path):
    folder = dc_folder(tmp_path, iout=6.75e-6, idd=-160e-6)
    assert measure.run("dc", folder, temperature=27) == {"iref_na": pytest.approx(6750.0)}


@pytest.mark.parametrize("share, passes", [(1.01, False), (-1.01, False), (0.99, True)])
def test_dc_post_of_a_point_that_moves_fails(tmp_path, share, passes):
    folder = dc_folder(tmp_path, moves=[("i(vsense)", share * measure.HOLD_TOLERANCE, 100)])
    if passes:
        measure.run("dc", folder, temperature=27)
    else:
        with pytest.raises(MeasureError, match="does not hold"):
            measure.run("dc", folder, temperature=27)


@pytest.mark.parametrize("text", [None, "", "time i(vsense) i(vdd)\n0 3e-9 x\n"])
def test_dc_post_without_a_readable_hold_fails(tmp_path, text):
    folder = dc_folder(tmp_path)
    if text is None:
        (folder / "hold_dc.txt").unlink()
    else:
        write(folder / "hold_dc.txt", text)
    with pytest.raises(MeasureError, match="hold_dc.txt"):
        measure.run("dc", folder, temperature=27)


def test_dead_point_fails(tmp_path):
    with pytest.raises(MeasureError, match="not positive"):
        measure.run("dc", dc_folder(tmp_path, iout=0.0, idd=0.0), temperature=27)


def test_dc_post_with_a_fallback_in_its_log_fails(tmp_path):
    folder = dc_folder(tmp_path)
    write(folder / "run.log", "Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasureError, match="transient"):
        measure.run("dc", folder, temperature=27)


@pytest.mark.parametrize("end", ["tempco_cold.txt", "tempco_hot.txt"])
def test_tempco_holds_both_ends(tmp_path, end):
    for name, temperatures in (("tempco_cold.txt", np.arange(27, -21, -1)), ("tempco_hot.txt", np.arange(27, 86))):
        point = {"temp-sweep": temperatures, "i(vsense)": 3.5e-9 + 10e-12 * (temperatures - 27),
                 "i(vdd)": -8 * (3.5e-9 + 10e-12 * (temperatures - 27))}
        moves = [("i(vdd)", 1.01 * measure.HOLD_TOLERANCE, 3)] if name == end else []
        operating_point(tmp_path, name, point, moves)
    write(tmp_path / "run.log", "Doing analysis at TEMP = 27.000000\n")
    with pytest.raises(MeasureError, match="i\\(vdd\\)"):
        measure.run("tempco", tmp_path, temperature=27)
    operating_point(tmp_path, end, {name: values for name, values in measure.read_table(tmp_path / end).items()})
    assert measure.run("tempco", tmp_path, temperature=27)["slope_pa_per_k"] == pytest.approx(10.0)


# state 30 ms after the ramp

def test_final_state_by_hand():
    times = np.linspace(0, 31e-3, 3101)
    currents = np.full(times.size, 3.51e-9)
    nodes = {"su": np.full(times.size, 2e-3), "arm": np.full(times.size, -1e-3)}
    figures = measure.final_state(times, currents, nodes, 3.5e-9)
    assert figures["error_pct"] == pytest.approx(100 * 0.01 / 3.5)
    assert figures["startup_node_mv"] == pytest.approx(2.0)


@pytest.mark.parametrize("end", [3.52e-9, 3.48e-9])
def test_final_error_takes_either_sign(end):
    times = np.linspace(0, 31e-3, 11)
    currents = np.full(times.size, end)
    assert measure.final_state(times, currents, {"su": np.zeros(11)}, 3.5e-9)["error_pct"] == pytest.approx(100 * 0.02 / 3.5)


@pytest.mark.parametrize("times", [np.linspace(0, 30e-3, 11), np.array([0.0, 31e-3, 31e-3])])
def test_final_transient_short_or_garbled_fails(times):
    with pytest.raises(MeasureError):
        measure.final_state(times, np.full(times.size, 3.5e-9), {"su": np.zeros(times.size)}, 3.5e-9)


@pytest.mark.parametrize("order", [("su", "arm"), ("arm", "su")])
def test_final_state_takes_the_highest_node_in_either_order(order):
    times = np.linspace(0, 31e-3, 11)
    levels = {"su": 4e-3, "arm": -9e-3}
    nodes = {name: np.full(times.size, levels[name]) for name in order}
    assert measure.final_state(times, np.full(11, 3.5e-9), nodes, 3.5e-9)["startup_node_mv"] == pytest.approx(9.0)


def test_final_state_without_nodes_fails():
    times = np.linspace(0, 31e-3, 11)
    with pytest.raises(MeasureError):
        measure.final_state(times, np.full(11, 3.5e-9), {}, 3.5e-9)


def test_static_share_by_hand():
    # 20 pA of leakage and 3 pA of M1 against 3.5 nA
    assert measure.static_share(3.5e-9, [-20e-12, 3e-12, 0.0]) == pytest.approx(100 * 23e-12 / 3.5e-9)


@pytest.mark.parametrize("drains", [[36e-12, 0.0], [0.0, -36e-12]])
def test_static_share_just_past_one_percent(drains):
    assert measure.static_share(3.5e-9, drains) > 1.0


@pytest.mark.parametrize("iout, drains", [(0.0, [1e-12]), (3.5e-9, []), (3.5e-9, [float("nan")])])
def test_static_share_refuses_bad_input(iout, drains):
    with pytest.raises(MeasureError):
        measure.static_share(iout, drains)


def _collapse(low, back):
    times = np.linspace(0, 1.0, 100001)
    currents = np.full(times.size, 3.5e-9)
    currents[(times > 6e-3) & (times < back)] = low
    return times, currents


def test_restart_time_by_hand():
    times, currents = _collapse(1e-12, 0.25)
    assert measure.restart_time(times, currents, 3.5e-9) == pytest.approx(0.25 - 6e-3, abs=2e-5)


def test_restart_refuses_a_stimulus_that_did_not_collapse_the_loop():
    # just above the depth: 11% of the .op
    times, currents = _collapse(0.11 * 3.5e-9, 0.25)
    with pytest.raises(MeasureError, match="did not collapse"):
        measure.restart_time(times, currents, 3.5e-9)


def test_no_restart_has_no_value():
    times, currents = _collapse(1e-12, 2.0)
    assert measure.restart_time(times, currents, 3.5e-9) is None


def test_restart_waveform_ending_before_the_event_fails():
    times = np.linspace(0, 5e-3, 11)
    with pytest.raises(MeasureError):
        measure.restart_time(times, np.full(11, 3.5e-9), 3.5e-9)


def _static_table(folder, netlist, drains=(-2e-11, 3e-12, 1e-12), left_out=None):
    wanted = WANTED[netlist]
    point = _point()
    for device, current in zip(("M18", "M1_1", "M21_1"), drains):
        if device != left_out:
            point[f"@{wanted[device]}[ide]"] = np.array([current])
    operating_point(folder, "static.txt", point)
    write(folder / "cells.spice", NETLISTS[netlist])


@pytest.mark.parametrize("left_out", ["M18", "M1_1", "M21_1"])
def test_static_bench_reads_every_drain(tmp_path, left_out):
    _static_table(tmp_path, "extracted", left_out=left_out)
    with pytest.raises(MeasureError, match="no single column"):
        measure.bench_static(tmp_path, measure.Conditions(27))


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_static_bench_sums_the_three_drains(tmp_path, netlist):
    _static_table(tmp_path, netlist)
    figures = measure.bench_static(tmp_path, measure.Conditions(27))
    assert figures["startup_pa"] == pytest.approx(24.0)
    assert figures["startup_pct"] == pytest.approx(100 * 24e-12 / 3.5e-9)


@pytest.mark.parametrize("drains, past", [((-35.1e-12, 0.0, 0.0), True), ((0.0, 0.0, 34.9e-12), False)])
def test_static_bench_just_past_one_percent(tmp_path, drains, past):
    _static_table(tmp_path, "extracted", drains=drains)
    share = measure.bench_static(tmp_path, measure.Conditions(27))["startup_pct"]
    assert bool(share > 1.0) is past


@pytest.mark.parametrize("early", [True, False])
def test_restart_takes_the_lowest_point_wherever_it_falls(early):
    # one shallow stretch at 50% and one deep point at 1%, the deep one first or last
    times = np.linspace(0, 1.0, 100001)
    currents = np.full(times.size, 3.5e-9)
    currents[(times > 6e-3) & (times < 0.2)] = 0.5 * 3.5e-9
    currents[np.argmin(abs(times - (0.01 if early else 0.19)))] = 0.01 * 3.5e-9
    assert measure.restart_time(times, currents, 3.5e-9) == pytest.approx(0.2 - 6e-3, abs=2e-5)


# disturbances

def _log(folder):
    write(folder / "run.log", "Doing analysis at TEMP = 27.000000\n")


def _wave(folder, name, times, columns):
    _table(folder / name, {"time": times, **columns})


def _disturb_tables(folder, before_dip=3.5e-9, missing=None, low_moves=()):
    _log(folder)
    high, low = 3.5e-9, 3.48e-9
    operating_point(folder, "disturb_op.txt", {"temp-sweep": np.array([27.0]), "i(vsense)": np.array([high]),
                                               "i(vdd)": np.array([-8 * high]), "i(vsense2)": np.array([high]),
                                               "i(vstep)": np.array([-8 * high])})
    _table(folder / "hold_disturb_op.txt", {"time": np.linspace(0, measure.HOLD_TIME, 11),
                                            **{name: np.full(11, value) for name, value in
                                               (("i(vsense)", high), ("i(vdd)", -8 * high), ("i(vsense2)", high),
                                                ("i(vstep)", -8 * high))}})
    low_point = {"temp-sweep": np.array([27.0]), "i(vsense2)": np.array([low]), "i(vstep)": np.array([-8 * low])}
    _table(folder / "disturb_low.txt", low_point)
    held = {"time": np.linspace(0, measure.HOLD_TIME, 11), "i(vsense2)": np.full(11, low), "i(vstep)": np.full(11, -8 * low)}
    for name, share in low_moves:
        held[name][5] *= 1 + share
    _table(folder / "hold_disturb_low.txt", held)

    times = np.round(np.arange(0, 24e-3 + 1e-9, 10e-6), 9)
    first = np.full(times.size, high)
    first[times < 1e-3] = 0.0
    first[(times > 6.99e-3) & (times < 7.5e-3)] = before_dip
    first[(times >= 7.5e-3) & (times <= 8.2e-3)] = 0.8 * high
    first[(times > 13e-3) & (times <= 20.31e-3)] = 0.0
    second = np.full(times.size, low)
    second[(times > 7e-3) & (times <= 8.6e-3)] = 1.2 * high
    second[times > 8.6e-3] = high
    if missing == "dip_ms":
        first[(times > 12.5e-3) & (times <= 13e-3)] = 0.9 * high
    elif missing == "brownout_ms":
        first[times > 23.5e-3] = 0.9 * high
    elif missing == "step_ms":
        second[times > 23.5e-3] = 0.9 * high
    _wave(folder, "disturb.txt", times, {"i(vsense)": first, "i(vsense2)": second})


def test_disturb_settling_by_hand(tmp_path):
    _disturb_tables(tmp_path)
    figures = measure.run("disturb", tmp_path, temperature=27)
    assert figures["dip_ms"] == pytest.approx(1.2, abs=0.011)
    assert figures["brownout_ms"] == pytest.approx(20.31 - 18.01, abs=0.011)
    assert figures["step_ms"] == pytest.approx(1.6, abs=0.011)


def test_disturb_refuses_a_cell_not_settled_before_the_event(tmp_path):
    _disturb_tables(tmp_path, before_dip=3.3e-9)
    with pytest.raises(measure.MissingFigure, match="dip_ms has no value: the cell carries .* before the event"):
        measure.run("disturb", tmp_path, temperature=27)


def test_disturb_without_its_low_operating_point_fails(tmp_path):
    _disturb_tables(tmp_path)
    (tmp_path / "disturb_low.txt").unlink()
    with pytest.raises(MeasureError, match="disturb_low.txt"):
        measure.run("disturb", tmp_path, temperature=27)


def test_disturb_refuses_a_low_point_of_the_second_cell_that_moves(tmp_path):
    _disturb_tables(tmp_path, low_moves=[("i(vstep)", 1.01 * measure.HOLD_TOLERANCE)])
    with pytest.raises(MeasureError, match="i\\(vstep\\)"):
        measure.run("disturb", tmp_path, temperature=27)


# figures without a value

def startup_folder(folder, missing=()):
    _log(folder)
    operating_point(folder, "startup_op.txt", _point())
    times = np.linspace(0, 6e-3, 601)
    for ramp in ("fast", "slow"):
        current = np.where(times < 1e-3, 0.0, 3.5e-9)
        if ramp in missing:
            current = np.where(times < 5.5e-3, current, 3.0e-9)
        _wave(folder, f"startup_{ramp}.txt", times, {"i(vsense)": current})
    return folder


@pytest.mark.parametrize("missing", [("fast",), ("slow",), ("fast", "slow")])
def test_startup_without_a_settling_time_fails_and_names_it(tmp_path, missing):
    startup_folder(tmp_path, missing)
    with pytest.raises(measure.MissingFigure) as caught:
        measure.run("startup", tmp_path, temperature=27)
    assert sorted(caught.value.missing) == sorted(f"settle_{ramp}_ms" for ramp in missing)
    for ramp in missing:
        assert f"settle_{ramp}_ms has no value" in str(caught.value)
    assert sorted(caught.value.figures) == sorted(f"settle_{ramp}_ms" for ramp in {"fast", "slow"} - set(missing))


def test_startup_with_both_settling_times_passes(tmp_path):
    figures = measure.run("startup", startup_folder(tmp_path), temperature=27)
    assert figures == {"settle_fast_ms": pytest.approx(1.0, abs=0.011), "settle_slow_ms": pytest.approx(1.0, abs=0.011)}


def test_post_step_of_a_missing_figure_exits_non_zero_and_names_it(tmp_path, monkeypatch, capsys):
    startup_folder(tmp_path, ("slow",))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert measure.main(["startup"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "settle_slow_ms has no value" in err


@pytest.mark.parametrize("missing", ["dip_ms", "brownout_ms", "step_ms"])
def test_disturb_without_a_settling_time_fails_and_names_it(tmp_path, missing):
    _disturb_tables(tmp_path, missing=missing)
    with pytest.raises(measure.MissingFigure, match=f"{missing} has no value") as caught:
        measure.run("disturb", tmp_path, temperature=27)
    # a dip that has not settled by 13 ms leaves the brown-out, which starts there, without a value too
    assert sorted(caught.value.missing) == (["brownout_ms", "dip_ms"] if missing == "dip_ms" else [missing])
    assert not set(caught.value.figures) & set(caught.value.missing)


def brownout_folder(folder, settles):
    _log(folder)
    operating_point(folder, "brownout_op.txt", _point())
    times = np.linspace(0, 19.01e-3, 1902)
    current = np.where((times > 8e-3) & (times < 14.5e-3), 0.0, 3.5e-9)
    if not settles:
        current[times > 18.5e-3] = 3.0e-9
    _wave(folder, "brownout.txt", times, {"i(vsense)": current})
    return folder


def test_brownout_without_a_settling_time_fails_and_names_it(tmp_path):
    with pytest.raises(measure.MissingFigure, match="settle_ms has no value"):
        measure.run("brownout", brownout_folder(tmp_path, settles=False), temperature=27)
    figures = measure.run("brownout", brownout_folder(tmp_path, settles=True), temperature=27)
    assert figures["settle_ms"] == pytest.approx(14.5 - 13.01, abs=0.011)


def collapse_folder(folder, back):
    _log(folder)
    operating_point(folder, "collapse_op.txt", _point())
    times, currents = _collapse(1e-12, back)
    _wave(folder, "collapse.txt", times[::10], {"i(vsense)": currents[::10]})
    return folder


def test_collapse_without_a_restart_fails_and_names_it(tmp_path):
    with pytest.raises(measure.MissingFigure, match="restart_s has no value"):
        measure.run("collapse", collapse_folder(tmp_path, 2.0), temperature=27)
    figures = measure.run("collapse", collapse_folder(tmp_path, 0.25), temperature=27)
    assert figures["restart_s"] == pytest.approx(0.25 - 6e-3, abs=2e-4)


# against the simulator

def test_false_point_moves_in_its_hold(kit, tmp_path):
    """ss at -20 C straight from the 27 C guess: gmin and source stepping fail and the transient-op fallback
    returns a false point, which the hold must refuse on its own."""
    body = (ROOT / "benches" / "supply.sp").read_text().replace("dc temp 27 $&target $&step", "dc temp -20 -20 1")
    sim.run_deck(tmp_path, body, process="ss", cap="bcs", temp=-20, vdd=3.3)
    assert measure.FALLBACK_MARK in (tmp_path / "run.log").read_text().lower()
    with pytest.raises(MeasureError, match="does not hold"):
        measure.check_hold(measure.read_table(tmp_path / "supply.txt"), measure.read_table(tmp_path / "hold_supply.txt"))


def _short_c1(size=None):
    circuit = nabias.circuit(size)
    for device in circuit.devices:
        for terminal in ("d", "g", "s", "b", "plus", "minus"):
            if getattr(device, terminal, None) == "su":
                setattr(device, terminal, "VDD")
    return netlist.spice(circuit)


def test_valid_point_of_a_shorted_start_up_cap_is_read(kit, tmp_path, monkeypatch):
    """C1 shorted: the cell runs at microamperes, and the post step reads that point rather than voiding it."""
    monkeypatch.setattr(sim, "cells", _short_c1)
    figures = sim.run_bench(tmp_path, "dc")
    assert "su" not in (tmp_path / "cells.spice").read_text().lower().split()
    assert figures["iref_na"] > 1000
