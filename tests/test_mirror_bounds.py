import math

import numpy as np
import pytest
from scipy.special import lambertw

from inulay import cases, mirror_bounds, spec
from inulay.mirror_bounds import Fit, FitError

CORNER = {"name": "tt", "process": "tt", "temp": 27, "vdd": 3.3}


def case(kind="simple", **changes):
    found = {"name": "t", "type": kind, "kind": "nmos", "w": 3.0, "l": 5.0, "units_in": 1, "units_out": 2,
             "rows": 1, "iin_ua": 1.0}
    if kind != "simple":
        found.update(cascode_w=3.0, cascode_l=5.0)
    if kind == "wide_swing":
        found.update(bias_w=3.0, bias_l=10.0, bias_units=1)
    if kind == "widlar":
        del found["cascode_w"], found["cascode_l"]
        found.update(units_in=2, units_out=16, iin_ua=0.1, resistor_w=0.5, resistor_l=17.0, segments=4)
    found.update(changes)
    return found


def fit(role, corner="tt", vgs=0.7, gm=1e-5, source=0.0, law_a=0.03, law_b=0.0, knee=0.2, current=1e-6,
        w=3.0, l=5.0):
    """A unit fit with a constant gds/Id (law_b = 0) unless told otherwise."""
    swept = role in mirror_bounds.SWEPT
    return Fit("t", corner, role, "nmos", w, l, current, corner, 27, 3.3, vgs, gm, source,
               law_a if swept else None, law_b if swept else None, knee if swept else None)


# figures by hand, with gds/Id constant

def test_simple_mirror_by_hand():
    # rise 0.03 x (1.65 - 0.65) = 0.03, so the output carries exp(0.03) of the input
    figures = mirror_bounds.figures(case(), {"unit": fit("unit", vgs=0.65)}, 3.3)
    assert figures["ratio_err_pct"] == pytest.approx(100 * math.expm1(0.03))
    assert figures["rout_mohm"] == pytest.approx(1 / (2 * 1e-6 * math.exp(0.03) * 0.03) / 1e6)
    # 1% of the current is lost 0.01005 / 0.03 V below 1.65 V
    assert figures["vcomp_v"] == pytest.approx(1.65 + math.log(0.99) / 0.03)


def test_simple_mirror_compliance_stops_at_the_knee():
    # a 1% fall would need 3.35 V below the operating point, so the knee sets it
    figures = mirror_bounds.figures(case(), {"unit": fit("unit", vgs=0.65, law_a=0.003, knee=0.21)}, 3.3)
    assert figures["vcomp_v"] == pytest.approx(0.21)


def cascode_fits(source=0.7, **unit):
    return {"unit": fit("unit", **unit), "cascode": fit("cascode", vgs=0.9, law_a=0.02, source=source, knee=0.15)}


def test_cascode_mirror_by_hand():
    # gain 1e-5 / (1e-6 x 0.02) = 500; ro2 = 1 / (2 uA x 0.03) = 16.67 Mohm, ro4 = 25 Mohm
    figures = mirror_bounds.figures(case("cascode"), cascode_fits(), 3.3)
    assert figures["rout_mohm"] == pytest.approx(16.6667 * 501 + 25, rel=1e-5)
    assert figures["ratio_err_pct"] == pytest.approx(100 * 0.03 * (1.65 - 0.7 - 0.9) / 501)
    assert figures["vcomp_v"] == pytest.approx(0.7 + 0.15)
    assert figures["knee_v"] == pytest.approx(0.15)


@pytest.mark.parametrize("source, drain", [(0.195, 0.2), (0.205, 0.205)])
def test_wide_swing_holds_m2_at_its_knee_or_above(source, drain):
    fitted = {**cascode_fits(source=source), "bias": fit("bias", vgs=0.85)}
    figures = mirror_bounds.figures(case("wide_swing"), fitted, 3.3)
    assert figures["vcomp_v"] == pytest.approx(drain + 0.15)
    assert figures["ratio_err_pct"] == pytest.approx(100 * 0.03 * (1.65 - 0.7) / 501)


# bounds

def corners(*names):
    return {name: {**CORNER, "name": name, "process": name} for name in names}


def table(**by_corner):
    """{(case, corner): {role: Fit}} of a simple case, with the unit's law_a given by corner."""
    return {("t", name): {"unit": fit("unit", corner=name, vgs=0.65, law_a=value)}
            for name, value in by_corner.items()}


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_bound_takes_the_worst_corner_in_either_order(order):
    found = table(tt=0.03, ss=0.04)
    bounds = mirror_bounds.limits(case(), "t", corners(*order), found)
    worst = mirror_bounds.figures(case(), found[("t", "ss")], 3.3)
    assert bounds["ratio_err_pct"] == pytest.approx(2 * worst["ratio_err_pct"])
    assert bounds["rout_mohm"] == pytest.approx(worst["rout_mohm"] / 2)
    assert bounds["vcomp_v"] == pytest.approx(worst["vcomp_v"] + 0.2)


@pytest.mark.parametrize("scale, floored", [(0.99, True), (1.01, False)])
def test_ratio_bound_is_never_below_the_simulator_resolution(scale, floored):
    # a cascode whose fitted error is just under or over half of 0.01%
    fitted = cascode_fits()
    half = mirror_bounds.resolution_pct() / 2
    error = mirror_bounds.figures(case("cascode"), fitted, 3.3)["ratio_err_pct"]
    fitted["unit"] = fit("unit", law_a=0.03 * scale * half / error)
    found = {("t", "tt"): fitted}
    bound = mirror_bounds.limits(case("cascode"), "t", corners("tt"), found)["ratio_err_pct"]
    assert bound == pytest.approx(0.01 if floored else 2 * scale * half)


def test_resolution_needs_a_reltol():
    assert mirror_bounds.resolution_pct("reltol=1e-4 gmin=1e-15") == pytest.approx(0.01)
    with pytest.raises(FitError, match="no reltol"):
        mirror_bounds.resolution_pct("gmin=1e-15")


@pytest.mark.parametrize("change, message", [
    ({"w": 4.0}, "other parameters"),
    ({"iin_ua": 2.0}, "other parameters"),
    ({"type": "cascode", "cascode_w": 3.0, "cascode_l": 5.0}, "are of"),
])
def test_fits_of_other_parameters_are_refused(change, message):
    with pytest.raises(FitError, match=message):
        mirror_bounds.limits(case(**change), "t", corners("tt"), table(tt=0.03))


def test_a_corner_without_fits_is_refused():
    with pytest.raises(FitError, match="no fit of t at ff"):
        mirror_bounds.limits(case(), "t", corners("tt", "ff"), table(tt=0.03))


def test_a_corner_at_another_supply_is_refused():
    # the supply comes from the corners, so a limits file at 3.0 V needs fits at 3.0 V
    other = {"tt": {**CORNER, "vdd": 3.0}}
    with pytest.raises(FitError, match="other parameters"):
        mirror_bounds.limits(case(), "t", other, table(tt=0.03))


# the committed bounds

def mirror_cases():
    return [entry for entry in cases.read(cases.CASES / "mirrors.toml")]


def test_every_ratio_row_fails_a_one_to_two_mirror_that_delivers_one_to_one_point_six():
    rows = spec.rows(cases.CONFIG)
    error = 100 * abs(1.6 / 2 - 1)
    for entry in mirror_cases():
        if entry["type"] == "widlar":
            assert f"ratio_{entry['name']}" not in rows and f"iout_{entry['name']}" in rows
            continue
        assert f"iout_{entry['name']}" not in rows
        low, high = rows[f"ratio_{entry['name']}"]
        assert low is None and error > high, entry["name"]


@pytest.mark.parametrize("row, key", [("ratio", "ratio_err_pct"), ("rout", "rout_mohm"), ("vcomp", "vcomp_v"),
                                      ("iout", "iout_ua_min"), ("iout", "iout_ua_max")])
def test_written_rows_hold_the_bounds_and_fail_just_past_them(row, key):
    rows = spec.rows(cases.CONFIG)
    corners_found = spec.corners(cases.LIMITS)
    found = mirror_bounds.read_fits()
    checked = 0
    for entry in mirror_cases():
        bounds = mirror_bounds.limits(entry, entry["name"], corners_found, found)
        if key not in bounds:
            continue
        low, high = rows[f"{row}_{entry['name']}"]
        lower = key in ("rout_mohm", "iout_ua_min")
        written = low if lower else high
        assert (low is None) != (high is None) or row == "iout"
        assert written == pytest.approx(bounds[key], rel=1e-3)
        past = written * (0.999 if lower else 1.001)
        inside = written * (1.001 if lower else 0.999)
        assert not (low or -math.inf) <= past <= (high or math.inf)
        assert (low or -math.inf) <= inside <= (high or math.inf)
        checked += 1
    assert checked >= 5


# fits from sweeps

VOLTS = np.arange(1, 661) * 0.005


def test_law_is_fitted_to_its_own_points():
    found = mirror_bounds.law(VOLTS, 0.04 * VOLTS ** -0.7, 0.5, 1.8)
    assert found.a == pytest.approx(0.04) and found.b == pytest.approx(0.7)


@pytest.mark.parametrize("scale, refused", [(0.95, False), (1.05, True)])
def test_law_refuses_points_just_past_its_tolerance(scale, refused):
    # every other point off the law by the same factor either way, so the fit runs through the middle
    ratio = 0.04 * VOLTS ** -0.7
    ratio[::2] *= math.exp(scale * mirror_bounds.LAW_TOLERANCE)
    ratio[1::2] /= math.exp(scale * mirror_bounds.LAW_TOLERANCE)
    if refused:
        with pytest.raises(FitError, match="leaves the power law"):
            mirror_bounds.law(VOLTS, ratio, 0.5, 1.8)
    else:
        mirror_bounds.law(VOLTS, ratio, 0.5, 1.8)


def test_law_needs_points_in_its_window():
    with pytest.raises(FitError, match="lie between"):
        mirror_bounds.law(VOLTS[:50], 0.04 * VOLTS[:50] ** -0.7, 0.5, 1.8)


@pytest.mark.parametrize("shortfall, knee", [(0.011, 0.305), (0.009, 0.005)])
def test_knee_is_where_the_current_first_stays_within_one_percent(shortfall, knee):
    # the law's current, short by shortfall up to 0.3 V
    fitted = mirror_bounds.Law(0.04, 0.7)
    current = 1e-6 * np.exp([fitted.integral(volt) for volt in VOLTS])
    current[VOLTS <= 0.3] *= 1 - shortfall
    assert mirror_bounds.knee(VOLTS, current, fitted, 0.5, 1.8) == pytest.approx(knee)


def write_table(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def unit():
    return mirror_bounds.Unit("unit", "nmos", 3.0, 5.0, 1e-6)


def diode_table(folder, scatter=0.0):
    """A diode with gm = 10 uS through 0.7 V at 1 uA; every other current off the line by scatter of the
    sweep's span, either way."""
    currents = np.linspace(0.9e-6, 1.1e-6, 22)
    volts = 0.7 + (currents - 1e-6) / 1e-5
    currents = currents + scatter * 0.2e-6 * np.resize([1, -1], currents.size)
    rows = "\n".join(f"{current:.12e} {volt:.12e}" for current, volt in zip(currents, volts))
    return write_table(folder, "diode_unit.txt", "i-sweep v(g_unit)\n" + rows + "\n")


def test_diode_fit_reads_vgs_and_gm(tmp_path):
    vgs, gm, source = mirror_bounds.diode(diode_table(tmp_path), unit(), 3.3)
    assert vgs == pytest.approx(0.7) and gm == pytest.approx(1e-5) and source == 0


@pytest.mark.parametrize("scale, refused", [(0.95, False), (1.05, True)])
def test_diode_fit_refuses_currents_just_past_its_line(tmp_path, scale, refused):
    path = diode_table(tmp_path, scale * mirror_bounds.LINE_TOLERANCE)
    if refused:
        with pytest.raises(FitError, match="not a line"):
            mirror_bounds.diode(path, unit(), 3.3)
    else:
        mirror_bounds.diode(path, unit(), 3.3)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("i-sweep v(g_unit)\n", "no data"),
    ("i-sweep v(g_unit)\n1e-6 lots\n", "not numeric"),
    ("i-sweep v(x)\n1e-6 0.7\n1.1e-6 0.71\n", "no single column"),
])
def test_fit_refuses_a_missing_or_garbled_table(tmp_path, text, message):
    path = tmp_path / "diode_unit.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FitError, match=message):
        mirror_bounds.diode(path, unit(), 3.3)
    with pytest.raises(FitError, match=message):
        mirror_bounds.output(path)
    with pytest.raises(FitError, match=message):
        mirror_bounds.operating_point(path, 16)


def test_fit_of_a_run_that_left_no_drain_sweep_is_refused(tmp_path):
    diode_table(tmp_path)
    with pytest.raises(FitError, match="t unit at tt: .*output_unit.txt is missing"):
        mirror_bounds.fit_unit(tmp_path, "t", unit(), CORNER)


# the committed table

def test_table_round_trip(tmp_path):
    path = tmp_path / "fits.csv"
    written = [fit("unit"), fit("cascode", source=0.7), fit("bias", vgs=0.85)]
    mirror_bounds.write_fits(written, path)
    assert mirror_bounds.read_fits(path) == {("t", "tt"): {entry.role: entry for entry in written}}


@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "does not begin"),
    (lambda text: text.replace(",knee,", ",elbow,"), "columns"),
    (lambda text: text.replace(",0.2,1\n", ",0.2,1.5\n", 1), "not a whole number of units"),
    (lambda text: text.replace(",0.7,", ",lots,", 1), "not a fit"),
    (lambda text: text.replace(",0.7,", ",nan,", 1), "not finite"),
    (lambda text: text.replace(",0.85,1e-05,0,,,", ",0.85,1e-05,0,0.03,0,0.2", 1), "unswept"),
    (lambda text: text + text.splitlines()[2] + "\n", "given twice"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "holds no fit"),
])
def test_garbled_table_is_refused(tmp_path, edit, message):
    path = tmp_path / "fits.csv"
    mirror_bounds.write_fits([fit("unit"), fit("bias", vgs=0.85)], path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(FitError, match=message):
        mirror_bounds.read_fits(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(FitError, match="is missing"):
        mirror_bounds.read_fits(tmp_path / "fits.csv")


def test_committed_fits_are_what_ngspice_gives_now(tmp_path):
    # one case with all three units, refitted at one corner
    entry = next(entry for entry in mirror_cases() if entry["name"] == "wide_n_smallest")
    corner = spec.corners(cases.LIMITS)["ss"]
    again = mirror_bounds.fit_case(entry["name"], entry, corner, tmp_path)
    committed = mirror_bounds.read_fits()[(entry["name"], "ss")]
    for found in again:
        kept = committed[found.role]
        for name in ("vgs", "gm", "source", "law_a", "law_b", "knee"):
            value = getattr(found, name)
            assert value is None and getattr(kept, name) is None or value == pytest.approx(getattr(kept, name),
                                                                                          rel=1e-5, abs=1e-9)


# the Widlar mirror

def widlar_fits(corner="tt", output_current=1e-8, conductance=5e-6, law_a=0.03):
    """M2's unit at 10 nA with its source at 40 mV, 16 of them on a 200 kohm R1, gds/Id constant."""
    output = Fit("t", corner, "output", "nmos", 3.0, 5.0, output_current, corner, 27, 3.3, 0.45, 3e-7, 0.04,
                 law_a, 0.0, 0.1)
    resistor = Fit("t", corner, "resistor", "rhigh", 0.5, 17.0, 16 * output_current, corner, 27, 3.3, 0.04,
                   conductance, 0.0, None, None, None, 4)
    return {"unit": fit("unit", corner=corner, current=5e-8, w=3.0, l=5.0), "output": output, "resistor": resistor}


def test_widlar_mirror_by_hand():
    # A2 = 16 x 0.3 uS x 200 kohm = 0.96; ro2 = 1 / (16 x 10 nA x 0.03) = 208.3 Mohm
    figures = mirror_bounds.figures(case("widlar"), widlar_fits(), 3.3)
    assert figures["iout_ua"] == pytest.approx(0.16)
    assert figures["rout_mohm"] == pytest.approx(0.2 + 208.333 * 1.96, rel=1e-5)
    # 1% lost over 1.96 x 0.01005 / 0.03 V below M2's 1.61 V
    assert figures["vcomp_v"] == pytest.approx(0.04 + 1.61 + 1.96 * math.log(0.99) / 0.03)
    assert "ratio_err_pct" not in figures


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_widlar_current_bound_takes_the_least_and_greatest_corner_in_either_order(order):
    found = {("t", "tt"): widlar_fits("tt", 1.0e-8), ("t", "ss"): widlar_fits("ss", 1.2e-8)}
    found[("t", "ss")]["unit"] = fit("unit", corner="ss", current=5e-8)
    bounds = mirror_bounds.limits(case("widlar", w=3.0, l=5.0), "t", corners(*order), found)
    assert bounds["iout_ua_min"] == pytest.approx(0.16 * 0.95)
    assert bounds["iout_ua_max"] == pytest.approx(0.192 * 1.05)
    assert "ratio_err_pct" not in bounds


def widlar_case():
    return case("widlar", w=3.0, l=5.0)


@pytest.mark.parametrize("change, message", [
    ({"resistor_l": 17.005}, "resistor fit of t at tt is of other parameters"),
    ({"segments": 5}, "resistor fit of t at tt is of other parameters"),
    ({"resistor_w": 0.6}, "resistor fit of t at tt is of other parameters"),
    ({"w": 3.5}, "fit of t at tt is of other parameters"),
])
def test_widlar_fits_of_other_parameters_are_refused(change, message):
    with pytest.raises(FitError, match=message):
        mirror_bounds.limits({**widlar_case(), **change}, "t", corners("tt"), {("t", "tt"): widlar_fits()})


def test_widlar_fits_that_carry_two_currents_are_refused():
    fitted = widlar_fits()
    fitted["output"] = Fit(*[1.1e-8 if name == "current" else getattr(fitted["output"], name)
                             for name in mirror_bounds.COLUMNS])
    with pytest.raises(FitError, match="carry different currents"):
        mirror_bounds.limits(widlar_case(), "t", corners("tt"), {("t", "tt"): fitted})


def widlar_table(folder, crossing=0.04, resistance=200e3, outputs=16, points=200):
    """M2's unit current falling by e every 26 mV from 20 nA, and R1 a plain resistor: 16 units cross R1
    where 16 x 20 nA x exp(-V / 26 mV) = V / R."""
    volts = np.arange(points) * 0.001
    unit = 20e-9 * np.exp(-volts / 0.026)
    resistor = volts / resistance
    rows = "\n".join(f"{v:.12e} {u:.12e} {r:.12e}" for v, u, r in zip(volts, unit, resistor))
    return write_table(folder, "widlar.txt", "v-sweep i(vw_drain) i(vw_sense)\n" + rows + "\n")


def test_widlar_operating_point_is_where_m2_and_r1_carry_one_current(tmp_path):
    current, volts, conductance = mirror_bounds.operating_point(widlar_table(tmp_path), 16)
    # V / 200 kohm = 320 nA exp(-V / 26 mV) at V = 26 mV W(64 mV / 26 mV) = 24.726 mV, with Lambert's W
    assert volts * 1e3 == pytest.approx(26 * lambertw(64 / 26).real, abs=0.005)
    assert current == pytest.approx(volts / 200e3, rel=1e-6)
    assert conductance == pytest.approx(5e-6, rel=1e-6)


def test_widlar_sweep_that_never_crosses_fails(tmp_path):
    with pytest.raises(FitError, match="carry one current nowhere"):
        mirror_bounds.operating_point(widlar_table(tmp_path, points=20), 16)


def widlar_cases():
    return [entry for entry in mirror_cases() if entry["type"] == "widlar"]


SMALL_R1 = pytest.mark.xfail(strict=True, reason="R1 of 3.4 kohm hardly degenerates M2: halved, it raises the "
                                                 "current by less than the row's 5%")


@pytest.mark.parametrize("name", [pytest.param("widlar_n_smallest", marks=SMALL_R1), "widlar_p_large",
                                  "widlar_n_offgrid", "widlar_p_odd", "widlar_n_ratio"])
def test_widlar_current_row_fails_r1_doubled_or_halved(tmp_path, name):
    # the fit's own sweep at tt, with R1's current halved or doubled
    entry = next(entry for entry in widlar_cases() if entry["name"] == name)
    corner = spec.corners(cases.LIMITS)["tt"]
    unit_list = mirror_bounds.units(entry)
    mirror_bounds.simulate(name, unit_list, corner, tmp_path, more=mirror_bounds._widlar_lines(entry, corner["vdd"]))
    table = (tmp_path / "widlar.txt").read_text().splitlines()
    low, high = spec.rows(cases.CONFIG)[f"iout_{name}"]
    for scale in (0.5, 2.0):
        rows = [table[0]] + [" ".join([*line.split()[:2], f"{float(line.split()[2]) * scale:.12e}"])
                             for line in table[1:]]
        write_table(tmp_path, "scaled.txt", "\n".join(rows) + "\n")
        current = mirror_bounds.operating_point(tmp_path / "scaled.txt", entry["units_out"])[0] * 1e6
        assert not low <= current <= high, (scale, current)


def test_committed_widlar_fits_are_what_ngspice_gives_now(tmp_path):
    entry = next(entry for entry in widlar_cases() if entry["name"] == "widlar_p_odd")
    corner = spec.corners(cases.LIMITS)["ff"]
    again = mirror_bounds.fit_case(entry["name"], entry, corner, tmp_path)
    committed = mirror_bounds.read_fits()[(entry["name"], "ff")]
    assert {found.role for found in again} == set(committed) == {"unit", "output", "resistor"}
    for found in again:
        for name in mirror_bounds.COLUMNS:
            value, kept = getattr(found, name), getattr(committed[found.role], name)
            if isinstance(value, float):
                assert value == pytest.approx(kept, rel=1e-5, abs=1e-12), (found.role, name)
            else:
                assert value == kept, (found.role, name)


def test_widlar_resistor_current_that_does_not_rise_fails(tmp_path):
    path = widlar_table(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    lines[5] = " ".join([*fields[:2], "0"])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError, match="does not rise"):
        mirror_bounds.operating_point(path, 16)


def test_widlar_m2_without_current_at_the_crossing_fails(tmp_path):
    path = widlar_table(tmp_path)
    lines = path.read_text().splitlines()
    # M2 cut off from 20 mV, below the 24.7 mV where it would meet R1
    lines[21:] = [" ".join([line.split()[0], "0", line.split()[2]]) for line in lines[21:]]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError, match="M2 carries no current where it meets R1"):
        mirror_bounds.operating_point(path, 16)
