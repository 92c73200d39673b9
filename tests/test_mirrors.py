import math

import numpy as np
import pytest
from scipy.optimize import brentq

from inulay import cases, kit, mirror_bounds, mirrors, netlist
from inulay.bias import sim
from inulay.sim import MeasureError, column, read_table

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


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


def test_0707_frequency_is_one_over_two_pi_r_c_from_the_schematics_op(simple_run):
    # second method, by hand at one case: R = 1/gds2, and C on OUT is M2's drain junction cjd2, its
    # intrinsic drain capacitance |cdd2| and its gate-drain overlap cgdol2, which the input node returns
    # (1 + gm2/gm1) times through M1's 1/gm1. The schematic has no wiring.
    figures, folder = simple_run
    log = (folder / "hand.log").read_text()

    def value(device, name):
        return mirrors.printed(log, f"@n.x1.x{device}.nsg13_hv_nmos[{name}]")

    resistance = 1 / value("m2", "gds")
    miller = 1 + value("m2", "gm") / value("m1", "gm")
    capacitance = value("m2", "cjd") + abs(value("m2", "cdd")) + value("m2", "cgdol") * miller
    by_hand = 1 / (2 * math.pi * resistance * capacitance) / 1e3
    assert figures["f707_khz"] == pytest.approx(by_hand, rel=0.03)
    # the overlap without its Miller term is off by far more than that
    without = 1 / (2 * math.pi * resistance * (capacitance - value("m2", "cgdol") * (miller - 1))) / 1e3
    assert figures["f707_khz"] != pytest.approx(without, rel=0.2)


def fake_log(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def device_values(device, gm, gmb, gds, cdd=0.0, cgdol=1e-15, cjd=1e-15):
    found = {"gm": gm, "gmb": gmb, "gds": gds, "cdd": cdd, "cgdol": cgdol, "cjd": cjd}
    return {f"@n.x1.x{device}.nsg13_hv_nmos[{name}]": value for name, value in found.items()}


def test_hand_model_of_the_cascode_output_reads_m3():
    case = mirrors.find_case("mirror_cascode_output_n_smallest")
    log = fake_log({**device_values("m1", 1e-5, 3e-6, 5e-8), **device_values("m2", 2e-5, 6e-6, 1e-7),
                    **device_values("m3", 2e-5, 6e-6, 2e-7, cgdol=2e-15, cjd=3e-15)})
    resistance, corner = mirrors.hand_model(case, log)
    # ro2 = 10 Mohm, ro3 = 5 Mohm, (gm3 + gmb3) ro3 ro2 = 1.3 Gohm; M3's gate sits on BIAS, so no Miller term
    assert resistance == pytest.approx(10e6 + 5e6 + 26e-6 * 5e6 * 10e6)
    assert corner == pytest.approx(1 / (2 * math.pi * resistance * 5e-15))


@pytest.mark.parametrize("kind, rail", [("nmos", 0.0), ("pmos", 3.3)])
def test_hand_model_of_the_widlar_puts_r1_under_m2(kind, rail):
    case = {**mirrors.find_case("mirror_widlar_n_ratio"), "kind": kind}
    values = {**device_values("m1", 1e-6, 3e-7, 1e-9), **device_values("m2", 4e-6, 1e-6, 5e-9, cgdol=1e-15, cjd=2e-15)}
    values = {name.replace("nmos", kind): value for name, value in values.items()}
    # 40 mV across R1 at 0.2 uA: 200 kohm
    values.update({"v(x1.s2)": abs(rail - 0.04), "i(vout)": -0.2e-6})
    resistance, corner = mirrors.hand_model(case, fake_log(values), vdd=3.3)
    # R + ro2 + (gm2 + gmb2) ro2 R = 0.2 + 200 + 5e-6 x 200e6 x 0.2e6 Mohm; M2's transconductance degenerated to
    # 4 uS / 2 = 2 uS returns 2 times the overlap through M1's 1 uS
    assert resistance == pytest.approx(0.2e6 + 200e6 + 5e-6 * 200e6 * 0.2e6)
    assert corner == pytest.approx(1 / (2 * math.pi * resistance * (2e-15 + 1e-15 * 3)))


def test_widlar_hand_model_without_output_current_fails():
    case = mirrors.find_case("mirror_widlar_n_ratio")
    values = {**device_values("m1", 1e-6, 3e-7, 1e-9), **device_values("m2", 4e-6, 1e-6, 5e-9),
              "v(x1.s2)": 0.04, "i(vout)": 0.0}
    with pytest.raises(mirrors.BenchError, match="output current is zero"):
        mirrors.hand_model(case, fake_log(values), vdd=3.3)
    del values["v(x1.s2)"]
    values["i(vout)"] = 1e-7
    with pytest.raises(mirrors.BenchError, match="printed no v\\(x1.s2\\)"):
        mirrors.hand_model(case, fake_log(values), vdd=3.3)


def schematic_run(folder, cell):
    """One run of the bench on a case's schematic at tt, with the kit's resistor models."""
    found = mirrors.find_case(cell)
    schematic = mirrors.ROOT / "build" / "netlist" / f"{cell}.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(netlist.spice(cases.circuit(found)))
    models = kit.load().ngspice_models
    header = folder / "header.spice"
    header.write_text(sim.header() + f".lib {models / 'cornerRES.lib'} res_typ\n")
    sim.spiceinit(folder)
    return mirrors.run(cell, str(header), str(schematic), 3.3, folder)


@pytest.fixture(scope="module")
def cascode_output_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cascode_output")
    return schematic_run(folder, "mirror_cascode_output_n_offgrid"), folder


def test_cascode_output_bias_puts_m2_at_m1s_drain_voltage(cascode_output_run):
    # the replica stack on BIAS holds M2's drain at M1's own voltage, within a few mV of the cascode's gain
    figures, folder = cascode_output_run
    case = mirrors.find_case("mirror_cascode_output_n_offgrid")
    deck = mirrors.hand_deck(case, folder / "header.spice", mirrors.ROOT / "build" / "netlist" /
                             "mirror_cascode_output_n_offgrid.spice", 3.3).replace("print ", "print v(x1.b) v(in) ")
    log = mirrors._ngspice(folder, "drains", deck)
    assert mirrors.printed(log, "v(x1.b)") == pytest.approx(mirrors.printed(log, "v(in)"), abs=0.002)
    assert figures["ratio_err_pct"] < 0.05


UT = BOLTZMANN * 300.15 / CHARGE


def weak_inversion_current(iin, ratio, resistance, slope):
    """Iout from Iout R = slope UT ln(Iin / Iout x (W/L)2 / (W/L)1)."""
    return brentq(lambda iout: iout * resistance - slope * UT * math.log(iin * ratio / iout), 1e-15, iin * ratio)


@pytest.fixture(scope="module")
def widlar_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("widlar")
    return schematic_run(folder, "mirror_widlar_n_ratio"), folder


def widlar_point(folder):
    """(Iin, (W/L)2 / (W/L)1, R1 in ohm) of the weak-inversion case, R1 read from the schematic's .op."""
    case = mirrors.find_case("mirror_widlar_n_ratio")
    resistance = mirrors.source_resistance(case, (folder / "hand.log").read_text(), 3.3)
    return case["iin_ua"] * 1e-6, case["units_out"] / case["units_in"], resistance


def test_widlar_current_is_the_weak_inversion_hand_value(widlar_run):
    # M2's bulk is on VSS, so its source voltage enters its current as exp(-Vs / UT): the gate's slope n
    # drops out and Iout R = UT ln(Iin / Iout x 8). Held within 10%, which R1 doubled or halved leaves.
    figures, folder = widlar_run
    iin, ratio, resistance = widlar_point(folder)
    iout = figures["iout_ua"] * 1e-6
    assert iout == pytest.approx(weak_inversion_current(iin, ratio, resistance, 1.0), rel=0.10)
    for scale in (0.5, 2.0):
        assert iout != pytest.approx(weak_inversion_current(iin, ratio, scale * resistance, 1.0), rel=0.10)


def test_widlar_current_with_m2s_bulk_on_its_source_is_n_ut_ln(widlar_run):
    # With M2's bulk on its own source (not drawable here, since every unit shares the ring's well) the
    # lab's form holds with n: Iout R = n UT ln(Iin / Iout x 8), n = Id / (gm UT) of the unit's fit at tt.
    _, folder = widlar_run
    case = mirrors.find_case("mirror_widlar_n_ratio")
    schematic = mirrors.ROOT / "build" / "netlist" / "mirror_widlar_n_ratio.spice"
    lifted = folder / "bulk_on_source.spice"
    lifted.write_text(schematic.read_text().replace("XM2 OUT IN s2 VSS", "XM2 OUT IN s2 s2"))
    assert "XM2 OUT IN s2 s2" in lifted.read_text()
    log = mirrors._ngspice(folder, "bulk", mirrors.bench_deck(case, folder / "header.spice", lifted, 3.3))
    iout = abs(mirrors.printed(log, "i(vout)"))
    unit = mirror_bounds.read_fits()[("widlar_n_ratio", "tt")]["unit"]
    slope = unit.current / (unit.gm * UT)
    assert 1.3 < slope < 1.6
    iin, ratio, resistance = widlar_point(folder)
    assert iout == pytest.approx(weak_inversion_current(iin, ratio, resistance, slope), rel=0.10)
    for scale in (0.5, 2.0):
        assert iout != pytest.approx(weak_inversion_current(iin, ratio, scale * resistance, slope), rel=0.10)


def test_unit_fits_give_the_bench_figures_of_the_widlar(widlar_run):
    # second method for the fits: the bench's current within 0.5% of the fitted one; the fit leaves out
    # gmb2, so its output resistance lies below the bench's and its compliance above
    figures, _ = widlar_run
    fitted = mirror_bounds.figures(mirrors.find_case("mirror_widlar_n_ratio"),
                                   mirror_bounds.read_fits()[("widlar_n_ratio", "tt")], 3.3)
    assert figures["iout_ua"] == pytest.approx(fitted["iout_ua"], rel=0.005)
    assert fitted["rout_mohm"] < figures["rout_mohm"] < 1.3 * fitted["rout_mohm"]
    assert fitted["vcomp_v"] - 0.15 < figures["vcomp_v"] <= fitted["vcomp_v"]
