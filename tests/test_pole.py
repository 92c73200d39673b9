import pytest

from inulay.bias import pole


def _fake_run(tables):
    def run_deck(folder, body, size=None, **conditions):
        folder.mkdir(parents=True, exist_ok=True)
        for name, text in tables.items():
            (folder / name).write_text(text)
        return ""
    return run_deck


ADMITTANCE = (" frequency       real(1/v(x1.g)) imag(1/v(x1.g))\n"
              " 1.0e+01  3.0e-08  2.0e-09 \n 1.0e+02  3.0e-08  2.0e-08 \n")


def test_admittance_from_a_table(tmp_path, monkeypatch):
    monkeypatch.setattr(pole.sim, "run_deck", _fake_run({"op.txt": " i(vsense)\n 3.4e-09 \n",
                                                         "admittance.txt": ADMITTANCE}))
    result = pole.admittance(tmp_path / "run")
    assert result["conductance_ns"] == pytest.approx(30.0)
    assert result["capacitance_pf"] == pytest.approx(2e-8 / (2 * 3.141592653589793 * 100) * 1e12)
    assert result["tau_ms"] == pytest.approx(result["capacitance_pf"] / 30.0, rel=1e-6)


@pytest.mark.parametrize("tables", [
    {"op.txt": " i(vsense)\n 3.8e-16 \n", "admittance.txt": ADMITTANCE},
    {"op.txt": " i(vsense)\n 3.4e-09 \n", "admittance.txt": " frequency real(1/v(x1.g))\n 1.0e+01 3.0e-08\n"},
    {"op.txt": " i(vsense)\n 3.4e-09 \n"},
    {"op.txt": " i(vsense)\n 3.4e-09 \n", "admittance.txt": ADMITTANCE.replace(" 3.0e-08", " -3.0e-08")},
])
def test_zero_state_missing_column_or_no_pole_fails(tmp_path, monkeypatch, tables):
    monkeypatch.setattr(pole.sim, "run_deck", _fake_run(tables))
    with pytest.raises(pole.PoleError):
        pole.admittance(tmp_path / "run")


def test_step_that_never_settles_fails(tmp_path, monkeypatch):
    rows = "".join(f" {t * 1e-4:.4e}  {0.9 + (0.001 * (t - 10) if t > 10 else 0):.6e}\n" for t in range(81))
    monkeypatch.setattr(pole.sim, "run_deck", _fake_run({"step.txt": " time v(x1.g)\n" + rows}))
    with pytest.raises(pole.PoleError):
        pole.step_tau_ms(tmp_path / "run")


def test_step_of_known_time_constant(tmp_path, monkeypatch):
    import math
    rows = "".join(f" {t * 1e-5:.6e}  {0.9 + (0.01 * (1 - math.exp(-(t * 1e-5 - 1e-3) / 0.8e-3)) if t > 100 else 0):.8e}\n"
                   for t in range(801))
    monkeypatch.setattr(pole.sim, "run_deck", _fake_run({"step.txt": " time v(x1.g)\n" + rows}))
    assert pole.step_tau_ms(tmp_path / "run") == pytest.approx(0.8, rel=0.02)


def test_admittance_against_a_step_response(kit, tmp_path):
    """Second method: the AC time constant of node g against the step response of the same cell."""
    ac = pole.admittance(tmp_path / "ac")
    step = pole.step_tau_ms(tmp_path / "step")
    assert 0.2 < ac["tau_ms"] < 5
    assert step == pytest.approx(ac["tau_ms"], rel=0.1)


def test_effective_capacitance_is_more_than_the_gates_alone(kit, tmp_path):
    """The loop returns M14's gate-to-channel charge to g through the mr branch."""
    ac = pole.admittance(tmp_path / "ac")
    assert ac["capacitance_pf"] > pole.physical_capacitance_pf()


@pytest.mark.parametrize("current, running", [(0.99e-9, False), (1.01e-9, True), (0.99e-8, True), (1.01e-8, False)])
def test_operating_point_just_past_the_window(tmp_path, monkeypatch, current, running):
    monkeypatch.setattr(pole.sim, "run_deck", _fake_run({"op.txt": f" i(vsense)\n {current:.4e} \n",
                                                         "admittance.txt": ADMITTANCE}))
    if running:
        assert pole.admittance(tmp_path / "run")["conductance_ns"] == pytest.approx(30.0)
    else:
        with pytest.raises(pole.PoleError, match="not the running loop"):
            pole.admittance(tmp_path / "run")
