import math
import subprocess

import numpy as np
import pytest

from inulay.bias import measure
from inulay.bias import sim

BOLTZMANN = 1.380649e-23


def test_ss_cold_operating_point_is_physical(kit, tmp_path):
    """ss at -20 C is where the stacked cell's plain .op falls back to a false point."""
    figures = sim.run_bench(tmp_path / "dc", "dc", process="ss", cap="bcs", temp=-20)
    settled, drift = sim.settled_current(tmp_path / "settled", process="ss", cap="bcs", temp=-20)
    assert drift < 1e-3
    assert figures["iref_na"] == pytest.approx(settled * 1e9, rel=2e-3)


def test_slope_held_against_settled_transients(kit, tmp_path):
    swept = sim.run_bench(tmp_path / "tempco", "tempco")["slope_pa_per_k"]
    temperatures = [-20, 27, 85]
    currents = []
    for temperature in temperatures:
        current, drift = sim.settled_current(tmp_path / f"settled{temperature}", temp=temperature)
        assert drift < 1e-3
        currents.append(current)
    settled = measure.slope(temperatures, currents) * 1e12
    assert settled > 0 and swept > 0
    assert swept == pytest.approx(settled, rel=0.02)


def test_noise_integration_held_against_a_resistor(tmp_path):
    """4kT/R of a plain resistor, through the same sensing as the noise bench."""
    resistance = 1e9
    deck = f"""noise of a plain resistor through the bench's current sensing
VDD vdd 0 DC 1 AC 1
R1 vdd iout {resistance}
VSENSE iout 0 DC 0
HSENSE sense 0 VSENSE 1
.temp 27
.control
set wr_vecnames
set wr_singlescale
noise v(sense) vdd dec 50 1 1k
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end
"""
    (tmp_path / "run.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    table = measure.read_table(tmp_path / "noise.txt")
    rms = measure.integrated_rms(measure.column(table, "frequency"), measure.column(table, "onoise_spectrum"))
    expected = math.sqrt(4 * BOLTZMANN * 300.15 / resistance * 999)
    assert rms == pytest.approx(expected, rel=0.01)
