import shutil

import numpy as np
import pytest
import sympy

from inulay.bias import derive, fits, nabias

COMMITTED = nabias.sizing()
UNIT_L = COMMITTED["stack"]["unit_l"]
LENGTHS = (COMMITTED["stack"]["m14_units"] * UNIT_L, COMMITTED["stack"]["m15_units"] * UNIT_L, COMMITTED["mr"])
# a triode window around node g, which sits at about 0.91 to 0.95 V from -20 to 85 C at the committed sizing
LOCAL_GATES = (0.85, 1.0)


@pytest.fixture(scope="module")
def characterised(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("fits")
    return folder, fits.characterise(folder)


@pytest.fixture(scope="module")
def values(characterised):
    return characterised[1]


@pytest.fixture(scope="module")
def bench(kit, tmp_path_factory):
    """Iref (A) and slope (A/K) of the dc and tempco benches at the committed sizing."""
    return derive.simulated(tmp_path_factory.mktemp("benches"), COMMITTED)


# fits

def test_fits_are_physical(values):
    temperatures = sorted(values)
    for temperature in temperatures:
        entry = values[temperature]
        assert 1.1 < entry["n_core"] < 2 and 1.1 < entry["n_stack_unit"] < 2
        assert 0.3 < entry["vt"] < 1.2 and 0.3 < entry["vt_s"] < 1.2 and 0.3 < entry["vt_s_stack"] < 1.2
        assert entry["kprime"] > 0
    kprimes = [values[t]["kprime"] for t in temperatures]
    thresholds = [values[t]["vt"] for t in temperatures]
    assert all(np.diff(kprimes) < 0)
    assert all(np.diff(thresholds) < 0)


def test_pair_gives_ut_ln2_not_n_ut_ln2(values):
    """With the wide device's bulk at VSS, V_R stays near UT ln 2."""
    for entry in values.values():
        assert 0.98 < entry["n_eff"] < 1.1
        assert entry["n_eff"] < entry["n_core"] - 0.2


def garble(path, text):
    path.write_text(text)


def truncate(path):
    path.write_text(path.read_text().splitlines()[0] + "\n")


def not_numeric(path):
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def zeros(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [" ".join("0" for _ in line.split()) for line in lines[1:]]) + "\n")


def false_point(path):
    """One point of the sweep 10% low, as a false operating point of a long stack reads."""
    lines = path.read_text().splitlines()
    scale, voltage = lines[10].split()
    lines[10] = f"{scale} {0.9 * float(voltage)}"
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name, edit", [
    ("triode_27/triode_20mv.txt", lambda path: path.unlink()),
    ("pair_85/pair.txt", truncate),
    ("weak_core_-20/weak.txt", not_numeric),
    ("saturation_27/saturation.txt", zeros),
    ("triode_85/triode_10mv.txt", zeros),
    ("stack_saturation_27/saturation.txt", false_point),
    ("weak_stack_27/weak.txt", lambda path: garble(path, "v-sweep i(vd)\n0 1e-12 3\n")),
])
def test_garbled_output_fails_the_fit(characterised, tmp_path, name, edit):
    folder, _ = characterised
    copy = tmp_path / "fits"
    shutil.copytree(folder, copy)
    edit(copy / name)
    with pytest.raises(fits.FitError):
        fits.fit(copy)


def test_failed_ngspice_run_fails(kit, tmp_path):
    body = "XM d g 0 0 sg13_hv_nmos_unknown w=3u l=10u\nVD d 0 DC 1\nVG g 0 DC 1\n"
    with pytest.raises(fits.FitError):
        fits.run(tmp_path, "a deck with an unknown device", body, "op")


# the derivation

def test_closed_form_solves_the_loop(values):
    point = {derive.l14: LENGTHS[0], derive.l15: LENGTHS[1], derive.ratio: LENGTHS[2], derive.temp: 27}
    substitutions = derive.parameter_substitutions(values)
    iref = float(derive.IREF.subs(substitutions).subs(point))
    right = float(derive.loop.rhs.subs(substitutions).subs(point).subs(derive.current, iref))
    assert right == pytest.approx(iref, rel=1e-9)


def test_amplification_matches_a_perturbed_loop(values):
    """A 1e-4 change of M14's conductance, solved through the loop, against the closed-form factor."""
    point = {derive.l14: LENGTHS[0], derive.l15: LENGTHS[1], derive.ratio: LENGTHS[2], derive.temp: 27}
    scale = sympy.Symbol("scale")
    loop = derive.loop.rhs * scale - derive.current
    equation = loop.subs(derive.parameter_substitutions(values)).subs(point)
    model = derive.Model(values)
    guess = model.iref(*LENGTHS)
    nominal = float(sympy.nsolve(equation.subs(scale, 1), derive.current, guess))
    raised = float(sympy.nsolve(equation.subs(scale, 1 + 1e-4), derive.current, guess))
    assert (raised / nominal - 1) / 1e-4 == pytest.approx(model.amplification(*LENGTHS), rel=0.01)


def test_first_sizing_is_near_the_committed_one(values):
    sizing = derive.first_sizing(COMMITTED["mr"], COMMITTED["stack"]["m15_units"], unit_l=UNIT_L, values=values)
    assert sizing["m14_units"] == pytest.approx(COMMITTED["stack"]["m14_units"], rel=0.15)
    assert sizing["l14_um"] == sizing["m14_units"] * UNIT_L


def test_slope_has_the_sign_and_size_of_the_bench(values, bench):
    _, simulated = bench
    derived = derive.Model(values).slope(*LENGTHS)
    assert simulated > 0 and derived > 0
    assert 1 / 1.5 < derived / simulated < 1.5


def test_stack_law_gives_about_six_percent_less_current(values, bench):
    """The unit law, which is that of one long device, overestimates the stacked cell."""
    simulated, _ = bench
    stack = derive.Model(values).iref(*LENGTHS)
    long = derive.Model(values, stack=False).iref(*LENGTHS)
    assert 1.03 < long / stack < 1.09
    assert abs(stack - simulated) < abs(long - simulated)


def test_formula_current_within_2_percent(values, bench):
    simulated, _ = bench
    assert derive.Model(values).iref(*LENGTHS) == pytest.approx(simulated, rel=0.02)


def test_formula_slope_within_10_percent(values, bench):
    _, simulated = bench
    assert derive.Model(values).slope(*LENGTHS) == pytest.approx(simulated, rel=0.10)


def test_triode_law_fitted_around_g_tracks_the_bench(characterised, bench):
    folder, _ = characterised
    local = derive.Model(fits.fit(folder, triode_gates=LOCAL_GATES))
    simulated, slope = bench
    assert local.iref(*LENGTHS) == pytest.approx(simulated, rel=0.02)
    assert local.slope(*LENGTHS) == pytest.approx(slope, rel=0.10)
