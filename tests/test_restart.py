import numpy as np
import pytest

from inulay.bias import measure
from inulay.bias import restart, sim


def test_deck_widens_the_collapse_window_once():
    text = restart.deck(120)
    assert "tran 100u 120 0 0.006" in text
    assert restart.BENCH_WINDOW not in text


def test_deck_without_the_bench_window_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "collapse.sp").write_text("title\ntran 100u 9 0 1m\n.end\n")
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    with pytest.raises(RuntimeError, match="no longer runs"):
        restart.deck(120)


def test_arm_slope_of_a_linear_ramp():
    # arm held at 0 V until the event, then 0.02 V/s: 10 s from 0.05 to 0.25 V
    times = np.linspace(0, 40, 40001)
    arm = np.where(times < measure.COLLAPSE_TIME, 0.0, 0.02 * (times - measure.COLLAPSE_TIME))
    assert restart.arm_rate(times, arm) == pytest.approx(0.02, rel=1e-3)


def test_arm_that_never_reaches_the_upper_level_has_no_slope():
    times = np.linspace(0, 10, 1001)
    assert restart.arm_rate(times, np.minimum(0.01 * times, 0.2)) is None


def test_arm_that_jumps_past_both_levels_at_once_fails():
    times = np.array([0.0, 0.01, 0.02])
    with pytest.raises(measure.MeasureError, match="no later than"):
        restart.arm_rate(times, np.array([0.0, 0.0, 1.0]))


def test_gmin_probe_comes_after_the_header():
    text = restart.deck(12, gmin=1e-17)
    title, second = text.splitlines()[:2]
    assert title.startswith("nabias collapse") and second == ".options gmin=1e-17"
    assert ".options gmin" not in restart.deck(12)


def test_collapse_without_a_restart_counts_as_none(tmp_path, monkeypatch):
    def post(bench, folder, temperature=None):
        raise measure.MissingFigure({"restart_s": "the loop does not come back"}, {})

    times = np.linspace(0, 5, 501)
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "collapse.txt").write_text(
        "time i(vsense) v(x1.g) v(x1.arm)\n" + "".join(f"{t:g} 1e-12 0 {0.01 * t:g}\n" for t in times))
    monkeypatch.setattr(sim, "run_deck", lambda *arguments, **keywords: "")
    monkeypatch.setattr(measure, "run", post)
    restart_s, rate, peak = restart.run((tmp_path / "run", "fs", "bcs", -20, 3.3, 5.0, {"mr": 5}, None))
    assert restart_s is None and rate is None
    assert peak == pytest.approx(0.05)


def test_collapse_that_fails_otherwise_is_raised(tmp_path, monkeypatch):
    def post(bench, folder, temperature=None):
        raise measure.MeasureError("the operating point does not hold")

    monkeypatch.setattr(sim, "run_deck", lambda *arguments, **keywords: "")
    monkeypatch.setattr(measure, "run", post)
    with pytest.raises(measure.MeasureError, match="does not hold"):
        restart.run((tmp_path / "run", "fs", "bcs", -20, 3.3, 5.0, {"mr": 5}, None))
