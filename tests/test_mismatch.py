import os
import threading
from pathlib import Path

import pytest

from inulay.bias import measure
from inulay.bias import mismatch, nabias, sim
from inulay.devices import Library, new_layout
from inulay.netlist import SizeError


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
        raise measure.MeasureError("supply current is not the mirrors' sum within 1%")
    return {"iref_na": 3.5 + conditions["seed"] / 10}


def test_garbled_run_is_raised_not_skipped(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run_bench", _garbled)
    with pytest.raises(RuntimeError, match="seed 2"):
        mismatch.sigma_over_mean(nabias.sizing(), 3, tmp_path)


# weaknesses found on the way

def test_run_bench_keeps_each_seed_in_threads(tmp_path, monkeypatch):
    """Our runner hands the seed to the post step itself, so threads can't read each other's."""
    first_inside = threading.Event()
    second_inside = threading.Event()
    first_done = threading.Event()
    seen = {}

    # the first run reads while the second is inside, the second after the first has returned
    def post(bench, folder, mr=None, temperature=None, seed=None):
        name = Path(folder).name
        if name == "1":
            first_inside.set()
            second_inside.wait(10)
        else:
            second_inside.set()
            first_done.wait(10)
        seen[name] = seed
        return {"iref_na": 1.0}

    monkeypatch.setattr(sim, "run_deck", lambda *arguments, **keywords: "")
    monkeypatch.setattr(sim.measure, "run", post)
    first = threading.Thread(target=sim.run_bench, args=(tmp_path / "1", "dc"), kwargs={"seed": 1})
    second = threading.Thread(target=sim.run_bench, args=(tmp_path / "2", "dc"), kwargs={"seed": 2})
    first.start()
    first_inside.wait(10)
    second.start()
    first.join(10)
    first_done.set()
    second.join(10)
    assert seen == {"1": 1, "2": 2}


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


def test_post_step_judges_the_sizing_that_ran(kit, tmp_path):
    """At mr = 4 the supply carries 7 x Iout; judged with the committed mr of 5 the run is refused."""
    size = nabias.sizing()
    assert size["mr"] != 4
    size["mr"] = 4
    current = sim.run_bench(tmp_path, "dc", size)["iref_na"]
    assert 1.0 < current < 10.0
    with pytest.raises(measure.MeasureError, match=r"supply current .* \(3 \+ 5\)"):
        measure.run("dc", tmp_path, mr=5, temperature=27, seed="")
