import math
import os
import threading
from pathlib import Path

import numpy as np
import pytest

from inulay import netlist
from inulay.bias import measure
from inulay.bias import mismatch, nabias, sim
from inulay.devices import Library, new_layout
from inulay.netlist import Circuit, Mos, SizeError


# sigma/mean

def test_spread_of_given_values():
    values = [3.0, 3.5, 4.0, 4.5]
    mean, sigma, ratio = mismatch.spread(values)
    assert mean == pytest.approx(3.75)
    assert sigma == pytest.approx((1.25 / 3) ** 0.5)
    assert ratio == pytest.approx(sigma / 3.75)
    assert mismatch.spread(values[::-1]) == pytest.approx((mean, sigma, ratio))


@pytest.mark.parametrize("values", [[-1.0, 1.0], [2.0], [], [1.0, float("nan")]])
def test_spread_without_a_ratio_is_refused(values):
    with pytest.raises(ValueError):
        mismatch.spread(values)


def test_repeated_seed_is_refused(tmp_path):
    with pytest.raises(ValueError, match="once"):
        mismatch.sigma_over_mean(nabias.sizing(), [1, 2, 1], tmp_path)


# area and size

def test_matched_area_by_hand():
    # core: M2 2, M3 4, M4 2, M5 2 units of 4/8 um; mirror: M6 to M12 2, 2, 6, 2 units of 5/10 um and as
    # many cascodes, at mr = 3
    size = mismatch.resized(nabias.sizing(), core=(4.0, 8.0), mirror=(5.0, 10.0))
    size["mr"] = 3
    assert mismatch.matched_area_um2(size) == pytest.approx(10 * 32 + 24 * 50)


def test_units_per_branch_reach_both_arrays():
    committed = nabias.sizing()
    size = mismatch.resized(committed, core=(10.0, 10.0), mirror=(10.0, 10.0), units=4)
    assert size["core"]["units"] == size["mirror"]["units"] == 4
    assert committed["core"]["units"] == committed["mirror"]["units"] == 2
    core, mirror = nabias.subcells(size)
    assert core.device("M3").units == 8
    assert mirror.device("M10").units == 4 * size["mr"]
    # four 10/10 um units per branch
    assert mismatch.matched_area_um2(size) == pytest.approx((5 + 2 * (3 + size["mr"])) * 4 * 10 * 10)


@pytest.mark.parametrize("units", [3, 0, 10])
def test_illegal_units_per_branch_are_refused(units, tmp_path, monkeypatch):
    size = mismatch.resized(nabias.sizing(), units=units)
    with pytest.raises(SizeError, match="units"):
        nabias.circuit(size)

    monkeypatch.setattr(sim, "run_bench", _never)
    with pytest.raises(SystemExit):
        mismatch.main([str(tmp_path), "--units", str(units)])


def _never(*arguments, **keywords):
    raise AssertionError("a refused size must not reach a run")


def test_layout_size_of_built_cells(kit):
    sizes = mismatch.layout_size_um(nabias.sizing())
    assert sizes["nabias_ncore"] == pytest.approx((48.4, 17.3), abs=0.1)
    assert sizes["nabias_pmirror"] == pytest.approx((79.2, 22.0), abs=0.1)
    assert sizes["stack_unit_pitch"] == pytest.approx((11.5, 4.0))
    assert sizes["stack_area_um2"] == pytest.approx(164 * 11.5 * 4.0)
    width, height = sizes["cell_estimate"]
    assert width * height >= sizes["area_estimate_um2"]


# seeded runs

def test_three_seeds(kit, tmp_path):
    """Each seed's value is that of its own run, and the seeds differ."""
    result = mismatch.sigma_over_mean(nabias.sizing(), 3, tmp_path / "pool")
    assert sorted(result["values"]) == [1, 2, 3]
    alone = sim.run_bench(tmp_path / "alone", "dc", nabias.sizing(), process="tt", temp=27, seed=2)
    assert result["values"][2] == pytest.approx(alone["iref_na"], rel=1e-9)
    assert len(set(result["values"].values())) == 3


def _garbled(folder, bench, size=None, **conditions):
    if conditions["seed"] == 2:
        raise measure.MeasureError("the operating point does not hold")
    return {"iref_na": 3.5 + conditions["seed"] / 10}


def test_garbled_run_is_raised_not_skipped(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run_bench", _garbled)
    with pytest.raises(RuntimeError, match="seed 2"):
        mismatch.sigma_over_mean(nabias.sizing(), 3, tmp_path)


# weaknesses found on the way

def test_run_bench_keeps_each_temperature_in_threads(tmp_path, monkeypatch):
    """Our runner hands the temperature to the post step itself, so threads can't read each other's."""
    first_inside = threading.Event()
    second_inside = threading.Event()
    first_done = threading.Event()
    seen = {}

    # the first run reads while the second is inside, the second after the first has returned
    def post(bench, folder, temperature=None):
        name = Path(folder).name
        if name == "1":
            first_inside.set()
            second_inside.wait(10)
        else:
            second_inside.set()
            first_done.wait(10)
        seen[name] = temperature
        return {"iref_na": 1.0}

    monkeypatch.setattr(sim, "run_deck", lambda *arguments, **keywords: "")
    monkeypatch.setattr(sim.measure, "run", post)
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    first = threading.Thread(target=sim.run_bench, args=(tmp_path / "1", "dc"), kwargs={"temp": -20})
    second = threading.Thread(target=sim.run_bench, args=(tmp_path / "2", "dc"), kwargs={"temp": 27})
    first.start()
    first_inside.wait(10)
    second.start()
    first.join(10)
    first_done.set()
    second.join(10)
    assert seen == {"1": -20, "2": 27}


class _Finished:
    returncode = 0
    stdout = "Error: no such vector @n.x1.xm14_2.nsg13_hv_nmos[ids]\n"
    stderr = ""


def test_run_that_writes_no_table_is_refused(kit, tmp_path, monkeypatch):
    sim.run_bench(tmp_path, "dc", seed=1)
    monkeypatch.setattr("inulay.sim.subprocess.run", lambda *arguments, **keywords: _Finished())
    with pytest.raises(measure.MeasureError):
        sim.run_bench(tmp_path, "dc", seed=2)


def test_unit_beyond_fitted_length_is_refused(kit):
    with pytest.raises(ValueError):
        Library(new_layout(), kit).mos("nmos", 20, 25)


def test_post_step_needs_no_word_of_the_sizing(kit, tmp_path):
    """At mr = 4 the supply carries 7 x Iout, and the post step reads the point as it holds, told nothing of mr."""
    size = nabias.sizing()
    assert size["mr"] != 4
    size["mr"] = 4
    current = sim.run_bench(tmp_path, "dc", size)["iref_na"]
    assert 1.0 < current < 10.0
    table = measure.read_table(tmp_path / "dc.txt")
    supply = -measure.column(table, "i(vdd)")[-1]
    assert supply == pytest.approx(7 * current * 1e-9, rel=0.01)
    assert measure.run("dc", tmp_path, temperature=27)["iref_na"] == current


# units written apart

def test_units_apart_keeps_every_unit_once():
    circuit = nabias.circuit()
    apart = mismatch.units_apart(circuit)
    core = next(cell for cell in apart.cells() if cell.name == "nabias_ncore")
    assert [device.name for device in core.devices[:6]] == ["M2_1", "M2_2", "M3_1", "M3_2", "M3_3", "M3_4"]
    assert all(device.units == 1 for cell in [apart] + apart.cells() for device in cell.devices
               if isinstance(device, Mos))

    def units(of):
        return sum(device.units for cell in [of] + of.cells() for device in cell.devices if isinstance(device, Mos))

    assert units(apart) == units(circuit)
    # the schematic itself is left as it was
    assert next(cell for cell in circuit.cells() if cell.name == "nabias_ncore").device("M2").units == 2
    text = netlist.spice(apart)
    assert "m=2" not in text and "XM10_10 a10 PG VDD VDD sg13_hv_pmos" in text


def test_units_apart_refuses_a_name_twice():
    circuit = Circuit("clash", ["A"], devices=[Mos("M2", "nmos", "A", "A", "0", "0", 3, 6, 2),
                                               Mos("M2_1", "nmos", "A", "A", "0", "0", 3, 6, 1)])
    with pytest.raises(ValueError, match="two devices of one name"):
        mismatch.units_apart(circuit)


def test_units_apart_runs_as_the_schematic(kit, tmp_path):
    size = nabias.sizing()
    path = mismatch.units_apart_netlist(size, tmp_path / "apart.spice")
    apart = sim.run_bench(tmp_path / "apart", "dc", size, path, process="tt", temp=27)["iref_na"]
    merged = sim.run_bench(tmp_path / "merged", "dc", size, process="tt", temp=27)["iref_na"]
    assert apart == pytest.approx(merged, rel=1e-4)
    assert "XM3_4" in (tmp_path / "apart" / "cells.spice").read_text()


# hand estimate

KIT = {"nmos": {"delvto": 0.007, "factuo": 0.005, "dw": 0.003, "dl": 0.003},
       "pmos": {"delvto": 0.0045, "factuo": 0.004, "dw": 0.003, "dl": 0.003}}


def test_kit_terms_as_the_kit_gives_them(kit):
    terms = mismatch.kit_mismatch()
    for kind in KIT:
        assert terms[kind] == pytest.approx(KIT[kind])


def _lib(tmp_path, text):
    path = tmp_path / "mismatch.lib"
    path.write_text(text)
    return path


def _kit_text(skip=None, nmos_delvto="0.007"):
    lines = []
    for kind in ("nmos", "pmos"):
        for term in ("delvto", "factuo", "dw", "dl"):
            if (kind, term) == skip:
                continue
            value = nmos_delvto if (kind, term) == ("nmos", "delvto") else "3e-9" if term in ("dw", "dl") else "0.004"
            lines.append(f".param sg13g2_hv_{kind}_{term}_mm = {value}")
    return "\n".join(lines) + "\n"


def test_kit_terms_read_and_scaled(tmp_path):
    terms = mismatch.kit_mismatch(_lib(tmp_path, _kit_text()))
    assert terms["nmos"]["delvto"] == pytest.approx(0.007)
    assert terms["pmos"]["dl"] == pytest.approx(0.003)


@pytest.mark.parametrize("text, message", [
    (_kit_text(skip=("pmos", "dw")), "no pmos dw"),
    (_kit_text(nmos_delvto="0.00x7"), "not a number"),
    (_kit_text(nmos_delvto="-0.007"), "not a sigma"),
    (_kit_text(nmos_delvto="nan"), "not a sigma"),
    (_kit_text() + ".param sg13g2_hv_nmos_dl_mm = 3e-9\n", "twice"),
    ("", "no nmos delvto"),
])
def test_garbled_kit_terms_fail(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        mismatch.kit_mismatch(_lib(tmp_path, text))


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mismatch.kit_mismatch(tmp_path / "missing.lib")


def test_hand_estimate_by_hand():
    # 2 units of 3/6 um: delvto 7 mV / sqrt(36) = 1.1667 mV, at 10%/mV 0.11667
    threshold = mismatch.Matched("M2", "nmos", 3.0, 6.0, 2, 1, 100.0, 0.0)
    assert mismatch.hand_parts([threshold], KIT)["M2"] == pytest.approx(0.116667, rel=1e-5)
    # factuo 0.005 / 6, dw 3 nm / 3 um and dl 3 nm / 6 um: sqrt(6.944e-7 + 1e-6 + 2.5e-7) with m
    factor = mismatch.Matched("M2", "nmos", 3.0, 6.0, 2, 1, 0.0, 1.0)
    assert mismatch.hand_parts([factor], KIT)["M2"] == pytest.approx(1.39443e-3, rel=1e-5)
    # written apart, dw and dl average over the two units: sqrt(6.944e-7 + 5e-7 + 1.25e-7)
    apart = mismatch.Matched("M2", "nmos", 3.0, 6.0, 2, 2, 0.0, 1.0)
    assert mismatch.hand_parts([apart], KIT)["M2"] == pytest.approx(1.14867e-3, rel=1e-5)
    both = mismatch.Matched("M2", "nmos", 3.0, 6.0, 2, 1, 100.0, 1.0)
    assert mismatch.hand_parts([both], KIT)["M2"] == pytest.approx(math.hypot(0.116667, 1.39443e-3), rel=1e-5)


def test_hand_estimate_adds_devices_in_either_order():
    first = mismatch.Matched("M2", "nmos", 3.0, 6.0, 2, 1, 100.0, 0.0)
    second = mismatch.Matched("M6", "pmos", 3.0, 6.0, 2, 1, -30.0, 0.0)
    forward = mismatch.hand_parts([first, second], KIT)
    backward = mismatch.hand_parts([second, first], KIT)
    # PMOS: 4.5 mV / 6 = 0.75 mV at 3%/mV
    assert forward["M6"] == pytest.approx(0.0225)
    assert forward["all"] == pytest.approx(math.hypot(0.116667, 0.0225), rel=1e-5)
    assert backward == pytest.approx(forward)


@pytest.mark.parametrize("fields", [
    ("M2", "nmos", 3.0, 6.0, 2, 3, 100.0, 1.0),
    ("M2", "nmos", 3.0, 6.0, 2, 0, 100.0, 1.0),
    ("M2", "nmos", 3.0, 6.0, 0, 1, 100.0, 1.0),
    ("M2", "nmos", 3.0, 6.0, 2.0, 1, 100.0, 1.0),
    ("M2", "nmos", 3.0, 0.0, 2, 1, 100.0, 1.0),
    ("M2", "nmos", 3.0, 6.0, 2, 1, float("nan"), 1.0),
    ("M2", "nmos", 3.0, 6.0, 2, 1, 100.0, "1"),
    ("M2", "hvnmos", 3.0, 6.0, 2, 1, 100.0, 1.0),
])
def test_garbled_device_fails(fields):
    with pytest.raises(ValueError):
        mismatch.Matched(*fields)


def test_hand_estimate_without_devices_or_with_one_twice_fails():
    device = mismatch.Matched("M2", "nmos", 3.0, 6.0, 2, 1, 100.0, 1.0)
    with pytest.raises(ValueError, match="at least one"):
        mismatch.hand_parts([], KIT)
    with pytest.raises(ValueError, match="twice"):
        mismatch.hand_parts([device, device], KIT)


def _linear(folder, size, text, devices, parameter, value):
    # Iref of 3.5 nA that moves by 10%/mV per M2 unit shifted and by 0.5% per % of M3's factor
    names = {mismatch._group(device) for device in devices}
    if parameter == "delvto" and names == {"M2"}:
        return 3.5 * (1 + 100.0 * value)
    if parameter == "factuo" and names == {"M3"}:
        return 3.5 * (1 + 0.5 * (value - 1))
    return 3.5


def test_sensitivities_are_central_differences(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "_shifted_iref", _linear)
    nominal, found = mismatch.sensitivities(nabias.sizing(), tmp_path, workers=2)
    assert nominal == pytest.approx(3.5)
    assert found["M2"] == pytest.approx((100.0, 0.0))
    assert found["M3"] == pytest.approx((0.0, 0.5))
    assert found["M14"] == pytest.approx((0.0, 0.0))
    devices = mismatch.matched_devices(nabias.sizing(), found)
    m14 = next(device for device in devices if device.name == "M14")
    assert (m14.units, m14.instances) == (64, 64)
    m3 = next(device for device in devices if device.name == "M3")
    assert (m3.units, m3.instances) == (4, 1)


def _refused(folder, size, text, devices, parameter, value):
    if devices and parameter == "factuo":
        raise measure.MeasureError("the operating point does not hold")
    return 3.5


def test_a_refused_shift_fails_the_sensitivities(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "_shifted_iref", _refused)
    with pytest.raises(measure.MeasureError):
        mismatch.sensitivities(nabias.sizing(), tmp_path, workers=2)


def test_sensitivities_must_cover_every_device():
    with pytest.raises(ValueError, match="sensitivities for"):
        mismatch.matched_devices(nabias.sizing(), {"M2": (100.0, 0.0)})


# intervals

def _normal(count, sigma, seed):
    return list(3.5 + sigma * np.random.default_rng(seed).standard_normal(count))


def test_interval_brackets_the_estimate_and_narrows_with_samples():
    few, many = _normal(50, 0.7, 3), _normal(800, 0.7, 3)
    for values in (few, many):
        low, high = mismatch.interval(values)
        assert low < mismatch.spread(values)[2] < high
    assert mismatch.interval(many)[1] - mismatch.interval(many)[0] < mismatch.interval(few)[1] - mismatch.interval(few)[0]


def test_interval_of_normal_samples_is_that_of_chi_square():
    # 400 normal samples: sigma lies within sqrt(399 / chi2) at 2.5 and 97.5%, about -6.5% and +7.4%
    values = _normal(400, 0.7, 5)
    ratio = mismatch.spread(values)[2]
    low, high = mismatch.interval(values)
    assert low / ratio == pytest.approx(0.935, abs=0.01)
    assert high / ratio == pytest.approx(1.074, abs=0.01)


def test_ratio_interval_in_both_orders():
    narrow, wide = _normal(200, 0.5, 7), _normal(200, 0.8, 8)
    low, high = mismatch.ratio_interval(wide, narrow)
    assert 1 < low < mismatch.spread(wide)[2] / mismatch.spread(narrow)[2] < high
    back_low, back_high = mismatch.ratio_interval(narrow, wide)
    assert back_high < 1
    assert (back_low, back_high) == pytest.approx((1 / high, 1 / low), rel=0.05)


@pytest.mark.parametrize("values, confidence", [([3.5], 0.95), ([3.5, float("nan"), 3.6], 0.95),
                                                ([3.5, 3.6, 3.7], 1.0), ([3.5, 3.6, 3.7], 0.0)])
def test_garbled_interval_fails(values, confidence):
    with pytest.raises(ValueError):
        mismatch.interval(values, confidence)


@pytest.mark.parametrize("options", [["--netlist", "missing.spice"], ["--hand", "--units-apart"],
                                     ["--hand", "--netlist", "missing.spice"],
                                     ["--units-apart", "--netlist", "missing.spice"]])
def test_views_that_cannot_run_are_refused(options, tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run_bench", _never)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit):
        mismatch.main([str(tmp_path / "runs")] + options)


def _core_transistor(name):
    text = netlist.spice(nabias.circuit())
    return text, [device for device in measure.transistors(text, "nabias", "x1") if mismatch._group(device) == name]


def test_a_threshold_shift_reaches_the_run(kit, tmp_path):
    text, devices = _core_transistor("M2")
    size = nabias.sizing()
    nominal = mismatch._shifted_iref(tmp_path / "nominal", size, text, [], "delvto", 0.0)
    shifted = mismatch._shifted_iref(tmp_path / "shifted", size, text, devices, "delvto", mismatch.SHIFT_V)
    # about 10% per mV on M2
    assert 0.08 < (shifted / nominal - 1) / (mismatch.SHIFT_V * 1e3) < 0.13


def test_a_shift_on_a_missing_device_fails(kit, tmp_path):
    text, devices = _core_transistor("M2")
    missing = [type(devices[0])("n.x1.xnc.xm99.nsg13_hv_nmos", *[getattr(devices[0], field) for field in
                                                                 ("kind", "drain", "gate", "source", "bulk")])]
    with pytest.raises(measure.MeasureError, match="no such device"):
        mismatch._shifted_iref(tmp_path, nabias.sizing(), text, missing, "delvto", mismatch.SHIFT_V)
