import math

import numpy as np
import pytest

from inulay import cases, mirror_bounds, mirrors, netlist
from inulay.bias import sim
from inulay.sim import MeasureError, column, read_table


def single_pole(resistance, capacitance, frequencies):
    """|I| for AC_VOLTS across R parallel with C."""
    admittance = np.abs(1 / resistance + 2j * math.pi * frequencies * capacitance)
    return mirrors.AC_VOLTS * admittance


def test_corner_of_a_single_pole_is_one_over_two_pi_r_c():
    # 10 Mohm and 10 fF: 1.59 MHz by hand
    frequencies = np.logspace(0, 11, 221)
    resistance, corner = mirrors.output_resistance(frequencies, single_pole(10e6, 10e-15, frequencies))
    assert resistance == pytest.approx(10e6, rel=1e-6)
    assert corner == pytest.approx(1 / (2 * math.pi * 10e6 * 10e-15), rel=0.01)


def test_sweep_that_starts_above_the_pole_fails():
    # 2 Tohm and 40 fF put the pole near 2 Hz; a sweep from 1 Hz reads 0.89 of the resistance there
    frequencies = np.logspace(0, 4, 81)
    with pytest.raises(mirrors.BenchError, match="start the sweep lower"):
        mirrors.output_resistance(frequencies, single_pole(2e12, 40e-15, frequencies))


def test_resistance_that_never_falls_has_no_corner():
    frequencies = np.logspace(0, 3, 31)
    assert mirrors.output_resistance(frequencies, np.full(31, 1e-9))[1] is None


@pytest.mark.parametrize("frequencies, magnitudes, message", [
    ([1.0], [1e-9], "two or more"),
    ([1.0, 1.0], [1e-9, 1e-9], "rising"),
    ([1.0, 10.0], [1e-9, 0.0], "zero"),
])
def test_garbled_ac_sweep_fails(frequencies, magnitudes, message):
    with pytest.raises(mirrors.BenchError, match=message):
        mirrors.output_resistance(frequencies, magnitudes)


def load_line(knee, slope=0.001):
    """A mirror's current: linear below knee volts, then rising by slope per volt."""
    volts = np.arange(0, 3.3001, 0.005)
    currents = np.where(volts < knee, volts / knee, 1 + slope * (volts - knee)) * 1e-6
    return volts, currents


def test_compliance_of_an_nmos_mirror_is_the_knee_from_vss():
    volts, currents = load_line(0.4)
    # within 1% of the current at 1.65 V from about 0.4 V up
    assert mirrors.compliance(volts, currents, 1.65, True) == pytest.approx(0.4, abs=0.01)


def test_compliance_of_a_pmos_mirror_counts_from_vdd():
    volts, currents = load_line(0.4)
    # the same line seen from the other rail: flip the voltages about the middle
    flipped = (3.3 - volts)[::-1]
    assert mirrors.compliance(flipped, currents[::-1], 1.65, False) == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("slope, inside", [(0.005, True), (0.007, False)])
def test_compliance_just_inside_and_past_the_band(slope, inside):
    # from 1.65 V down to 0 V the slope costs slope x 1.65 of the current: 0.8% or 1.2%
    volts = np.arange(0, 3.3001, 0.005)
    currents = (1 + slope * (volts - 1.65)) * 1e-6
    edge = mirrors.compliance(volts, currents, 1.65, True)
    assert (edge == 0.0) is inside


def test_load_line_that_misses_the_operating_point_fails():
    volts = np.arange(0, 1.0, 0.005)
    with pytest.raises(MeasureError, match="does not reach"):
        mirrors.compliance(volts, np.ones_like(volts), 1.65, True)


def test_coupling_reads_the_caps_on_out(tmp_path):
    netlist_file = tmp_path / "cell.spice"
    netlist_file.write_text("X1 OUT IN VSS VSS sg13_hv_nmos w=3u l=3u\nCw0 IN OUT 1.5e-15\nCw1 OUT VSS 2f\n"
                            "Cw2 VSS OUT 1e-15\nCw3 IN VSS 9e-15\n")
    assert mirrors.coupling(netlist_file) == pytest.approx({"IN": 1.5e-15, "VSS": 3e-15})


def test_coupling_with_a_garbled_value_fails(tmp_path):
    netlist_file = tmp_path / "cell.spice"
    netlist_file.write_text("Cw0 IN OUT lots\n")
    with pytest.raises(mirrors.BenchError, match="cannot read the capacitance"):
        mirrors.coupling(netlist_file)


def test_missing_printed_value_fails():
    with pytest.raises(mirrors.BenchError, match="printed no i\\(vout\\)"):
        mirrors.printed("v(in) = 0.7\n", "i(vout)")


def test_unknown_cell_is_refused():
    with pytest.raises(mirrors.BenchError, match="no mirror case"):
        mirrors.find_case("mirror_nokit")


def test_command_without_signoff_environment_fails(monkeypatch, capsys):
    for key in ("HEADER", "NETLIST", "VDD", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert mirrors.main(["mirror_simple_n_smallest"]) == 1
    assert "is not set" in capsys.readouterr().err


@pytest.fixture(scope="module")
def simple_run(tmp_path_factory):
    """One real run of the bench on the schematic of the smallest simple mirror at tt."""
    folder = tmp_path_factory.mktemp("mirror")
    found = mirrors.find_case("mirror_simple_n_smallest")
    schematic = mirrors.ROOT / "build" / "netlist" / "mirror_simple_n_smallest.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(netlist.spice(cases.circuit(found)))
    header = folder / "header.spice"
    header.write_text(sim.header())
    sim.spiceinit(folder)
    return mirrors.run("mirror_simple_n_smallest", str(header), str(schematic), 3.3, folder), folder


def test_output_resistance_from_ac_matches_the_load_line_slope(simple_run):
    # second method: the slope of the load line at the operating point, within 5%
    figures, folder = simple_run
    load = read_table(folder / "load.txt")
    volts, currents = column(load, "v-sweep"), np.abs(column(load, "i(vout)"))
    near = np.abs(volts - 1.65) <= 0.05
    slope = np.polyfit(volts[near], currents[near], 1)[0]
    assert 1 / slope / 1e6 == pytest.approx(figures["rout_mohm"], rel=0.05)


def test_ratio_at_equal_drain_voltages_is_the_ratio_of_units(simple_run):
    # second method: with OUT held at the input's own voltage both devices see one Vds, so the ratio is W/L
    _, folder = simple_run
    log = (folder / "bench.log").read_text()
    vin = mirrors.printed(log, "v(in)")
    load = read_table(folder / "load.txt")
    iout = float(np.interp(vin, column(load, "v-sweep"), np.abs(column(load, "i(vout)"))))
    assert iout / 1e-6 == pytest.approx(2.0, rel=0.002)


def test_hand_model_reads_the_schematic_as_laid_out_for_an_extracted_netlist(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text(".subckt cell IN OUT VSS\nXM1 IN IN VSS VSS sg13_hv_nmos w=3u l=3u ng=1 m=1\n.ends cell\n")
    drawn = tmp_path / "extracted.spice"
    drawn.write_text("X0 IN IN VSS VSS sg13_hv_nmos ad=1p w=3u l=3u pre_layout=0\nCw0 IN OUT 1f\n")
    marked = mirrors.laid_out(schematic, drawn, tmp_path)
    assert "XM1 IN IN VSS VSS sg13_hv_nmos w=3u l=3u ng=1 m=1 pre_layout=0" in marked.read_text()
    assert ".subckt cell IN OUT VSS\n" in marked.read_text()
    # a schematic netlist leaves the schematic as it is
    assert mirrors.laid_out(schematic, schematic, tmp_path) == schematic


def test_unit_fits_give_the_bench_figures_of_the_simple_mirror(simple_run):
    # second method for the fits: the bench's ratio error, output resistance and compliance at tt within
    # 5%, 5% and 10 mV of what the unit fits give, before the margin
    figures, _ = simple_run
    fitted = mirror_bounds.figures(mirrors.find_case("mirror_simple_n_smallest"),
                                   mirror_bounds.read_fits()[("simple_n_smallest", "tt")], 3.3)
    assert figures["ratio_err_pct"] == pytest.approx(fitted["ratio_err_pct"], rel=0.05)
    assert figures["rout_mohm"] == pytest.approx(fitted["rout_mohm"], rel=0.05)
    assert figures["vcomp_v"] == pytest.approx(fitted["vcomp_v"], abs=0.01)
