"""Our own ngspice runs and the wrdata tables they leave."""

import subprocess
from pathlib import Path

import numpy as np

from inulay import kit as kitmodule

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT = 600
COMPLIANCE_BAND = 0.01


class MeasureError(RuntimeError):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path.name} holds no data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path.name} line {number}: {len(fields)} values for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, prefix):
    matches = [name for name in table if name.lower().startswith(prefix.lower())]
    if len(matches) != 1:
        raise MeasureError(f"no single column {prefix!r} among {sorted(table)}")
    return table[matches[0]]


def band(voltages, currents, nominal, tolerance=COMPLIANCE_BAND):
    """Output voltages between which the current stays within tolerance of its value at nominal."""
    voltages = np.asarray(voltages, dtype=float)
    currents = np.abs(np.asarray(currents, dtype=float))
    if voltages.size < 2 or np.any(np.diff(voltages) <= 0):
        raise MeasureError("a load line needs two or more rising output voltages")
    if not voltages[0] <= nominal <= voltages[-1]:
        raise MeasureError(f"the load line does not reach the operating point {nominal} V")
    reference = float(np.interp(nominal, voltages, currents))
    if reference <= 0:
        raise MeasureError("the current at the operating point is not positive")
    inside = np.abs(currents - reference) <= tolerance * reference
    centre = int(np.argmin(np.abs(voltages - nominal)))
    if not inside[centre]:
        raise MeasureError("the current at the operating point is outside its own band")
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < voltages.size - 1 and inside[high + 1]:
        high += 1
    return float(voltages[low]), float(voltages[high])


def print_figures(figures):
    """Each figure as the 'name = value' line that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def spiceinit(folder):
    osdi = kitmodule.load().root / "libs.tech" / "ngspice" / "osdi"
    lines = ["set ng_nomodcheck"] + [f"osdi '{osdi / name}'" for name in
                                     ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    # the decks list their probes with a script of the project, as they do under signoff
    lines.append(f"setcs ROOT = '{ROOT}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, deck, error=RuntimeError, timeout=TIMEOUT, name="run"):
    """Runs deck as folder/NAME.sp in batch mode and returns the log, kept as folder/NAME.log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode:
        raise error(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return log
