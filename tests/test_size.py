import tomllib

import pytest

from inulay.bias import measure, nabias, size
from inulay.netlist import SizeError


class FakeStudy(size.Study):
    """Answers bench runs from a formula in place of ngspice."""

    def __init__(self, tmp_path, answer):
        super().__init__(tmp_path, 1)
        self.answer = answer

    def map(self, jobs):
        return [self.answer(bench, trial, conditions) for _, bench, trial, conditions in jobs]


def test_changes_leave_the_committed_sizing_alone():
    committed = nabias.sizing()
    changed = size.with_changes(committed, **{"stack.m14_units": 10})
    assert changed["stack"]["m14_units"] == 10
    assert committed["stack"]["m14_units"] == nabias.sizing()["stack"]["m14_units"]


def test_written_sizing_reads_back(tmp_path):
    committed = nabias.sizing()
    path = tmp_path / "sizing.toml"
    size.write_sizing(committed, path, "test")
    with open(path, "rb") as handle:
        assert tomllib.load(handle) == committed
    assert path.read_text().startswith("# Sizing of the bias cell")


@pytest.mark.parametrize("target_units", [37, 38, 64])
def test_m14_bisection_finds_the_nearest_count(tmp_path, target_units):
    def answer(bench, trial, conditions):
        return {"iref_na": size.TARGET_NA * target_units / trial["stack"]["m14_units"]}

    study = FakeStudy(tmp_path, answer)
    assert size.m14_for_target(study, nabias.sizing(), 20, 80) == target_units


def test_startup_without_value_counts_as_a_miss(tmp_path):
    def answer(bench, trial, conditions):
        return {"settle_fast_ms": 1.0, "settle_slow_ms": 1.0} if conditions["process"] != "ss" else {}

    study = FakeStudy(tmp_path, answer)
    assert size.startup_worst(study, nabias.sizing(), "t") == size.NO_VALUE_MS


def test_failed_startup_run_raises_and_names_it(tmp_path):
    def answer(bench, trial, conditions):
        if conditions["process"] == "ff":
            return {"error": "ngspice failed: timestep too small"}
        return {"settle_fast_ms": 1.0, "settle_slow_ms": 1.0}

    first = 1 + [condition[0] for condition in size.STARTUP_CONDITIONS].index("ff")
    with pytest.raises(size.StudyError, match=rf"run .*{first:04d}_t_startup \(startup\) failed: ngspice failed"):
        size.startup_worst(FakeStudy(tmp_path, answer), nabias.sizing(), "t")


def test_failed_run_in_the_bisection_raises_and_names_it(tmp_path):
    """A failed run must not count as a current below the target."""
    def answer(bench, trial, conditions):
        units = trial["stack"]["m14_units"]
        if units == 50:
            return {"error": "ngspice failed"}
        return {"iref_na": size.TARGET_NA * 64 / units}

    with pytest.raises(size.StudyError, match="m14_50 .*failed"):
        size.m14_for_target(FakeStudy(tmp_path, answer), nabias.sizing(), 20, 80)


@pytest.mark.parametrize("missing", ["iref_na", "slope_pa_per_k", "iref_change_pct", "idd_na"])
def test_missing_dc_figure_is_named(tmp_path, missing):
    figures = {"dc": {"iref_na": 3.5}, "tempco": {"slope_pa_per_k": 10.0}, "line": {"iref_change_pct": 0.5},
               "supply": {"idd_na": 30.0}}

    def answer(bench, trial, conditions):
        return {name: value for name, value in figures[bench].items() if name != missing}

    with pytest.raises(size.StudyError, match=f"printed no {missing}"):
        size.dc_figures(FakeStudy(tmp_path, answer), nabias.sizing(), "t")


def _locked():
    with open(nabias.LIMITS, "rb") as handle:
        return {row["name"]: (row.get("min"), row.get("max")) for row in tomllib.load(handle)["spec"]}


LOCKED = _locked()


def test_limits_come_from_the_locked_table():
    low, high = LOCKED["iref_nominal"]
    assert size.TARGET_NA == pytest.approx((low + high) / 2)
    assert size.LIMITS["ptat_slope"] == LOCKED["ptat_slope"]
    assert size.LIMITS["supply_current"] == LOCKED["supply_current"]


def test_startup_worst_takes_the_largest_in_both_orders(tmp_path):
    for first, second in ((2.0, 2.5), (2.5, 2.0)):
        def answer(bench, trial, conditions, first=first, second=second):
            return {"settle_fast_ms": first, "settle_slow_ms": second}

        assert size.startup_worst(FakeStudy(tmp_path, answer), nabias.sizing(), "t") == 2.5


@pytest.mark.parametrize("side, expected", [(14.9, None), (15.0, {"c2_side": 15.0})])
def test_c2_under_15_um_is_left_out(side, expected):
    trial = size.startup_trial(nabias.sizing(), [30.0, side, 1, 2, 1, 1])
    assert trial.get("coupling") == expected
    assert trial["startup"]["m16_l"] == 3.0


def test_search_returns_its_least_worst_trial(tmp_path):
    def answer(bench, trial, conditions):
        return {"settle_fast_ms": 1.0 + abs(trial["startup"]["c1_side"] - 33.0) / 10,
                "settle_slow_ms": 1.0 + trial["startup"]["m17_units"] / 100}

    study = FakeStudy(tmp_path, answer)
    best, worst = size.refine_startup(study, nabias.sizing(), generations=2, seed=3)
    least = min(study.records, key=lambda record: record["worst_ms"])
    assert worst == least["worst_ms"]
    assert best["startup"] == least["startup"]
    assert len(study.records) == 3 * len(size.STARTUP_BOUNDS) * 3


GOOD = {"slope_pa_per_k": 10.0, "line_pct": 0.5, "idd_na": 30.0}


SLOPE = LOCKED["ptat_slope"]
LINE = LOCKED["line_reg"][1]
SUPPLY = LOCKED["supply_current"][1]
STARTUP = LOCKED["startup_fast"][1]


@pytest.mark.parametrize("changes, startup_ms, sign", [
    ({"slope_pa_per_k": SLOPE[1] + 0.01}, 2.0, -1), ({"slope_pa_per_k": SLOPE[1] - 0.01}, 2.0, 1),
    ({"slope_pa_per_k": SLOPE[0] - 0.01}, 2.0, -1), ({"line_pct": LINE + 0.001}, 2.0, -1),
    ({"idd_na": SUPPLY + 0.01}, 2.0, -1), ({}, STARTUP + 0.01, -1), ({}, STARTUP - 0.01, 1),
])
def test_least_margin_just_past_each_limit(changes, startup_ms, sign):
    assert size.least_margin({**GOOD, **changes}, startup_ms) * sign > 0


def test_least_margin_takes_the_smaller_in_both_orders():
    slope_bound = size.least_margin({**GOOD, "slope_pa_per_k": 12.7}, 2.0)
    startup_bound = size.least_margin({**GOOD, "slope_pa_per_k": 12.0}, 2.9)
    assert slope_bound == pytest.approx(0.05)
    assert startup_bound == pytest.approx(0.1 / 3)
    assert size.least_margin({**GOOD, "slope_pa_per_k": 12.7}, 2.9) == pytest.approx(min(0.05, 0.1 / 3))
    assert size.least_margin({**GOOD, "slope_pa_per_k": 12.9}, 2.0) == pytest.approx(0.1 / 6)


def test_garbled_figures_fail():
    with pytest.raises((KeyError, TypeError)):
        size.least_margin({"slope_pa_per_k": 10.0, "line_pct": None, "idd_na": 30.0}, 2.0)
    with pytest.raises(KeyError):
        size.least_margin({"line_pct": 0.5, "idd_na": 30.0}, 2.0)


def test_startup_only_judges_the_sizing_it_is_given(tmp_path, monkeypatch, capsys):
    attempt = nabias.SIZING.with_name("attempts") / "release_by_x_precharge.toml"
    seen = []

    def answer(bench, trial, conditions):
        seen.append(trial)
        return {"settle_fast_ms": trial["startup"]["c1_side"] / 10, "settle_slow_ms": 1.0}

    monkeypatch.setattr(size, "Study", lambda root, workers: FakeStudy(tmp_path, answer))
    assert size.main(["--startup-only", "--sizing", str(attempt), "--runs", str(tmp_path)]) == 0
    assert all(trial["precharge"] == {"c3_side": 42.0} for trial in seen)
    assert capsys.readouterr().out.splitlines()[-1].startswith("worst 3.30 ms")


def test_startup_only_refuses_a_sizing_outside_the_range(tmp_path):
    garbled = tmp_path / "sizing.toml"
    garbled.write_text(nabias.SIZING.read_text().replace("m20_units = 3", "m20_units = -2"))
    with pytest.raises(SizeError, match="M20: units = -2"):
        size.main(["--startup-only", "--sizing", str(garbled), "--runs", str(tmp_path)])


def test_startup_only_prints_a_failed_condition_and_exits_non_zero(tmp_path, monkeypatch, capsys):
    def answer(bench, trial, conditions):
        if (conditions["process"], conditions["temp"]) == ("ss", 85):
            return {"error": "ngspice fell back to a transient operating point"}
        return {"settle_fast_ms": 2.0, "settle_slow_ms": 1.0}

    monkeypatch.setattr(size, "Study", lambda root, workers: FakeStudy(tmp_path, answer))
    assert size.main(["--startup-only", "--runs", str(tmp_path)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert any(line.startswith("ss bcs   85 C 2.97 V  failed in") for line in out)
    assert out[-1] == (f"worst 2.00 ms on {len(size.STARTUP_CONDITIONS) - 1} conditions (aim 2.5 ms, "
                       "10 stands for no value), 1 failed")


def test_run_without_a_settling_time_leaves_it_out(tmp_path, monkeypatch):
    def run_bench(folder, bench, trial, **conditions):
        raise measure.MissingFigure({"settle_slow_ms": "the transient does not end within 1% of the .op"},
                                    {"settle_fast_ms": 1.5})

    monkeypatch.setattr(size.sim, "run_bench", run_bench)
    job = (tmp_path / "run", "startup", nabias.sizing(), {})
    result = size._run(job)
    assert result == {"settle_fast_ms": 1.5}
    assert size.figure(job, result, "settle_slow_ms", size.NO_VALUE_MS) == size.NO_VALUE_MS
    with pytest.raises(size.StudyError, match="printed no settle_slow_ms"):
        size.figure(job, result, "settle_slow_ms")
