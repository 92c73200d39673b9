import math

import numpy as np
import pytest

from inulay.bias import measure
from inulay.bias.measure import MeasureError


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


# Kirchhoff

@pytest.mark.parametrize("share", [0.9899, 1.0101])
def test_supply_just_past_1_percent_fails(share):
    with pytest.raises(MeasureError, match="supply"):
        measure.check_kirchhoff(7 * 3e-9 * share, 3e-9, 4)


@pytest.mark.parametrize("share", [0.9901, 1.0099])
def test_supply_just_inside_1_percent_passes(share):
    measure.check_kirchhoff(7 * 3e-9 * share, 3e-9, 4)


@pytest.mark.parametrize("past, inside", [(0.9899, 0.9901), (1.0101, 1.0099)])
def test_branch_share_just_past_1_percent_fails(past, inside):
    with pytest.raises(MeasureError, match="M15"):
        measure.check_kirchhoff(21e-9, 3e-9, 4, branches=[("M15", 4 * 3e-9 * past, 4)])
    measure.check_kirchhoff(21e-9, 3e-9, 4, branches=[("M15", 4 * 3e-9 * inside, 4)])


@pytest.mark.parametrize("order", [0, 1])
def test_each_branch_is_judged_in_either_order(order):
    branches = [("M14", 3e-9, 1), ("M15", 4 * 3e-9 * 1.02, 4)]
    with pytest.raises(MeasureError, match="M15"):
        measure.check_kirchhoff(21e-9, 3e-9, 4, branches=branches[::-1] if order else branches)


def test_mismatch_sums_the_mirrors():
    sources = [-3.1e-9, -2.9e-9, -12.2e-9, -3.0e-9]
    measure.check_kirchhoff(21.2e-9, 3.0e-9, 4, sources=sources,
                            branches=[("M15", 5e-9, 4)])
    with pytest.raises(MeasureError, match="sum"):
        measure.check_kirchhoff(21.2e-9 * 1.0102, 3.0e-9, 4, sources=sources)


def test_dead_loop_fails():
    with pytest.raises(MeasureError, match="not positive"):
        measure.check_kirchhoff(0.0, 0.0, 4)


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
RULES = {"M14_1": measure.M14_1, "M15_1": measure.M15_1, "M18": measure.M18, "M1_1": measure.M1_1,
         "M21_1": measure.M21_1}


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
    assert sorted(device.name for device in measure.every(devices, measure.MIRROR_SOURCES)) == sorted(MIRRORS[netlist])


def _nmos(name, drain, gate, source, bulk="vss"):
    return measure.Transistor(name, "nmos", drain, gate, source, bulk)


@pytest.mark.parametrize("order", [1, -1])
def test_two_candidates_fail_in_either_order(order):
    devices = [_nmos("a", "s", "g", "m14_1"), _nmos("b", "s", "g", "vss")][::order]
    with pytest.raises(MeasureError, match="2 transistors"):
        measure.pick(devices, measure.M14_1)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("twin", [_nmos("twin", "g", "g", "vss"), _nmos("twin", "g", "g", "g"),
                                  _nmos("twin", "g", "g", "m15_1", bulk="g")])
def test_the_one_candidate_is_picked_in_either_order(order, twin):
    # a twin with its source on VSS, a shorted dummy, a twin on another bulk
    devices = [_nmos("real", "g", "g", "m15_1"), twin][::order]
    assert measure.pick(devices, measure.M15_1).name == "real"


def test_pmos_on_the_nets_of_an_nmos_is_not_taken():
    devices = [measure.Transistor("p", "pmos", "s", "g", "m14_1", "vdd")]
    with pytest.raises(MeasureError, match="no transistor is M14_1"):
        measure.pick(devices, measure.M14_1)


def test_no_mirror_source_fails():
    with pytest.raises(MeasureError, match="no transistor"):
        measure.every([_nmos("a", "s", "g", "m14_1")], measure.MIRROR_SOURCES)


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


def dc_folder(tmp_path, temperatures, iout=3e-9, mr=5, netlist="schematic", m15_share=1.0):
    """A continuation whose points carry different currents, so the point read can be told apart."""
    wanted = WANTED[netlist]
    names = ["temp-sweep", "i(vsense)", "i(vdd)", f"@{wanted['M14_1']}[ids]", f"@{wanted['M15_1']}[ids]"]
    rows = [" ".join(names)]
    for index, temperature in enumerate(temperatures):
        current = iout * (1 + 0.1 * (len(temperatures) - 1 - index))
        rows.append(f"{temperature} {current} {-(3 + mr) * current} {current} {mr * current * m15_share}")
    write(tmp_path / "dc.txt", "\n".join(rows) + "\n")
    write(tmp_path / "run.log", "Doing analysis at TEMP = 27.000000\n")
    write(tmp_path / "cells.spice", NETLISTS[netlist])
    return tmp_path


def test_dc_post_reads_the_last_point(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    folder = dc_folder(tmp_path, [27, 3, -20])
    assert measure.run("dc", folder, mr=5) == {"iref_na": pytest.approx(3.0)}


def test_dc_post_refuses_a_sweep_short_of_its_temperature(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    folder = dc_folder(tmp_path, [27, 3, -19])
    with pytest.raises(MeasureError, match="continuation"):
        measure.run("dc", folder, mr=5)


@pytest.mark.parametrize("written, judged", [(4, 5), (5, 4)])
def test_dc_post_judges_with_the_ratio_it_is_given(tmp_path, written, judged):
    folder = dc_folder(tmp_path, [27], mr=written)
    assert measure.run("dc", folder, mr=written, temperature=27, seed="")["iref_na"] == pytest.approx(3.0)
    with pytest.raises(MeasureError, match="supply current"):
        measure.run("dc", folder, mr=judged, temperature=27, seed="")


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_dc_post_finds_its_branches_on_either_netlist(tmp_path, netlist):
    folder = dc_folder(tmp_path, [27], netlist=netlist)
    assert measure.run("dc", folder, mr=5, temperature=27, seed="") == {"iref_na": pytest.approx(3.0)}


@pytest.mark.parametrize("share, passes", [(1.0101, False), (0.9899, False), (1.0099, True)])
def test_extracted_branch_just_past_1_percent_fails(tmp_path, share, passes):
    folder = dc_folder(tmp_path, [27], netlist="extracted", m15_share=share)
    if passes:
        measure.run("dc", folder, mr=5, temperature=27, seed="")
    else:
        with pytest.raises(MeasureError, match="M15"):
            measure.run("dc", folder, mr=5, temperature=27, seed="")


def test_dc_post_on_another_netlist_than_its_table_fails(tmp_path):
    folder = dc_folder(tmp_path, [27], netlist="schematic")
    write(folder / "cells.spice", EXTRACTED)
    with pytest.raises(MeasureError, match="no single column '@n.x1.x5"):
        measure.run("dc", folder, mr=5, temperature=27, seed="")


def test_dc_post_without_its_netlist_fails(tmp_path):
    folder = dc_folder(tmp_path, [27])
    (folder / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="cells.spice"):
        measure.run("dc", folder, mr=5, temperature=27, seed="")


def _mismatch_folder(tmp_path, netlist, total):
    """One point under mismatch: the mirror units share total, against a supply current of 21.2 nA."""
    folder = dc_folder(tmp_path, [27], netlist=netlist)
    table = (folder / "dc.txt").read_text().splitlines()
    units = MIRRORS[netlist]
    names = table[0] + " " + " ".join(f"@{name}[ids]" for name in units)
    values = table[1].split()
    values[2] = f"{-21.2e-9}"
    values += [f"{total / len(units)}"] * len(units)
    write(folder / "dc.txt", names + "\n" + " ".join(values) + "\n")
    return folder


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
@pytest.mark.parametrize("share, passes", [(1.0, True), (1.0099, True), (0.9899, False), (1.0102, False)])
def test_mismatch_sums_every_mirror_unit(tmp_path, netlist, share, passes):
    folder = _mismatch_folder(tmp_path, netlist, 21.2e-9 / share)
    if passes:
        assert measure.run("dc", folder, mr=5, temperature=27, seed="3")["iref_na"] == pytest.approx(3.0)
    else:
        with pytest.raises(MeasureError, match="sum"):
            measure.run("dc", folder, mr=5, temperature=27, seed="3")


def test_mismatch_without_a_mirror_column_fails(tmp_path):
    folder = _mismatch_folder(tmp_path, "extracted", 21.2e-9)
    table = (folder / "dc.txt").read_text().replace("@n.x1.x13.nsg13_hv_pmos[ids]", "@n.x1.x99.nsg13_hv_pmos[ids]")
    write(folder / "dc.txt", table)
    with pytest.raises(MeasureError, match="x13"):
        measure.run("dc", folder, mr=5, temperature=27, seed="3")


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


def _static_table(folder, netlist, drains=(-2e-11, 3e-12, 1e-12), left_out=None):
    wanted = WANTED[netlist]
    names = ["temp-sweep", "i(vsense)", "i(vdd)", f"@{wanted['M14_1']}[ids]", f"@{wanted['M15_1']}[ids]"]
    values = [27, 3.5e-9, -8 * 3.5e-9, 3.5e-9, 5 * 3.5e-9]
    for device, current in zip(("M18", "M1_1", "M21_1"), drains):
        if device != left_out:
            names.append(f"@{wanted[device]}[ide]")
            values.append(current)
    write(folder / "static.txt", " ".join(names) + "\n" + " ".join(map(str, values)) + "\n")
    write(folder / "cells.spice", NETLISTS[netlist])


@pytest.mark.parametrize("left_out", ["M18", "M1_1", "M21_1"])
def test_static_bench_reads_every_drain(tmp_path, left_out):
    _static_table(tmp_path, "extracted", left_out=left_out)
    with pytest.raises(MeasureError, match="no single column"):
        measure.bench_static(tmp_path, measure.Conditions(mr=5, temperature=27, seed=""))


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


def _disturb_tables(folder, before_dip=3.5e-9):
    mr = 5
    write(folder / "cells.spice", SCHEMATIC)
    names = ("temp-sweep i(vsense) i(vdd) i(vsense2) i(vstep) @n.x1.xm14_1.nsg13_hv_nmos[ids] "
             "@n.x1.xm15_1.nsg13_hv_nmos[ids] @n.x2.xm14_1.nsg13_hv_nmos[ids] @n.x2.xm15_1.nsg13_hv_nmos[ids]\n")
    high, low = 3.5e-9, 3.48e-9
    write(folder / "disturb_op.txt", names + f"27 {high} {-(3 + mr) * high} {high} {-(3 + mr) * high} "
                                             f"{high} {mr * high} {high} {mr * high}\n")
    write(folder / "disturb_low.txt",
          "temp-sweep i(vsense2) i(vstep) @n.x2.xm14_1.nsg13_hv_nmos[ids] @n.x2.xm15_1.nsg13_hv_nmos[ids]\n"
          f"27 {low} {-(3 + mr) * low} {low} {mr * low}\n")
    times = np.round(np.arange(0, 24e-3 + 1e-9, 10e-6), 9)
    first = np.full(times.size, high)
    first[times < 1e-3] = 0.0
    first[(times > 6.99e-3) & (times < 7.5e-3)] = before_dip
    first[(times >= 7.5e-3) & (times <= 8.2e-3)] = 0.8 * high
    first[(times > 13e-3) & (times <= 20.31e-3)] = 0.0
    second = np.full(times.size, low)
    second[(times > 7e-3) & (times <= 8.6e-3)] = 1.2 * high
    second[times > 8.6e-3] = high
    rows = "\n".join(f"{t:.9g} {a:.6g} {b:.6g}" for t, a, b in zip(times, first, second))
    write(folder / "disturb.txt", "time i(vsense) i(vsense2)\n" + rows + "\n")


def test_disturb_settling_by_hand(tmp_path):
    _disturb_tables(tmp_path)
    figures = measure.bench_disturb(tmp_path, measure.Conditions(mr=5, temperature=27, seed=""))
    assert figures["dip_ms"] == pytest.approx(1.2, abs=0.011)
    assert figures["brownout_ms"] == pytest.approx(20.31 - 18.01, abs=0.011)
    assert figures["step_ms"] == pytest.approx(1.6, abs=0.011)


def test_disturb_refuses_a_cell_not_settled_before_the_event(tmp_path):
    _disturb_tables(tmp_path, before_dip=3.3e-9)
    with pytest.raises(MeasureError, match="before the event"):
        measure.bench_disturb(tmp_path, measure.Conditions(mr=5, temperature=27, seed=""))


def test_disturb_without_its_low_operating_point_fails(tmp_path):
    _disturb_tables(tmp_path)
    (tmp_path / "disturb_low.txt").unlink()
    with pytest.raises(MeasureError):
        measure.bench_disturb(tmp_path, measure.Conditions(mr=5, temperature=27, seed=""))


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_static_bench_sums_the_three_drains(tmp_path, netlist):
    _static_table(tmp_path, netlist)
    figures = measure.bench_static(tmp_path, measure.Conditions(mr=5, temperature=27, seed=""))
    assert figures["startup_pa"] == pytest.approx(24.0)
    assert figures["startup_pct"] == pytest.approx(100 * 24e-12 / 3.5e-9)


@pytest.mark.parametrize("drains, past", [((-35.1e-12, 0.0, 0.0), True), ((0.0, 0.0, 34.9e-12), False)])
def test_static_bench_just_past_one_percent(tmp_path, drains, past):
    _static_table(tmp_path, "extracted", drains=drains)
    share = measure.bench_static(tmp_path, measure.Conditions(mr=5, temperature=27, seed=""))["startup_pct"]
    assert bool(share > 1.0) is past


def test_disturb_refuses_a_false_point_of_the_second_cell(tmp_path):
    _disturb_tables(tmp_path)
    table = (tmp_path / "disturb_op.txt").read_text().splitlines()
    values = table[1].split()
    # M15 of x2 just past the 1% tolerance
    values[-1] = f"{float(values[-1]) * 1.011:.6g}"
    write(tmp_path / "disturb_op.txt", table[0] + "\n" + " ".join(values) + "\n")
    with pytest.raises(MeasureError, match="M15"):
        measure.bench_disturb(tmp_path, measure.Conditions(mr=5, temperature=27, seed=""))


@pytest.mark.parametrize("early", [True, False])
def test_restart_takes_the_lowest_point_wherever_it_falls(early):
    # one shallow stretch at 50% and one deep point at 1%, the deep one first or last
    times = np.linspace(0, 1.0, 100001)
    currents = np.full(times.size, 3.5e-9)
    currents[(times > 6e-3) & (times < 0.2)] = 0.5 * 3.5e-9
    currents[np.argmin(abs(times - (0.01 if early else 0.19)))] = 0.01 * 3.5e-9
    assert measure.restart_time(times, currents, 3.5e-9) == pytest.approx(0.2 - 6e-3, abs=2e-5)
