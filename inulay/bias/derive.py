"""Hand model of the bias cell's current and PTAT slope from the device fits."""

import copy
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import sympy

from inulay.bias import measure
from inulay.bias import fits, nabias, sim

REFERENCE_TEMP = 27
# the tempco bench's grid, so that the model's slope is taken the same way
SLOPE_TEMPERATURES = np.arange(-20, 86, 1.0)
PARAMETERS = ("kprime", "vt", "n_triode", "vt_s", "n_s", "vt_s_stack", "n_s_stack", "n_eff", "n_eff_per_na")

# symbols, with W and L in the same unit and T in C
current, l14, l15, ratio, temp, width = sympy.symbols("I_ref L_14 L_15 m_r T W", positive=True)
kprime, vt, n_triode, vt_s, n_s, n_eff, thermal = sympy.symbols("k' V_T n_t V_Ts n_s n_eff U_T", positive=True)

# V_R across M14 is UT ln 2 scaled by the fitted n_eff
v_r = n_eff * thermal * sympy.log(2)

# M15 sets g at mr x Iref: mr Iref = (k' / (2 n_s)) (W / L15) (Vg - VT_s)^2
gate = vt_s + sympy.sqrt(2 * n_s * ratio * l15 * current / (kprime * width))

# M14 in triode from s to VSS: Iref = k' (W / L14) (Vg - VT - n_t V_R / 2) V_R
overdrive = gate - vt - n_triode * v_r / 2
loop = sympy.Eq(current, kprime * width / l14 * overdrive * v_r)

# d ln(Iref) / d ln(k' of M14): the loop multiplies an error of M14's conductance by this
amplification = 1 / (1 - (gate - vt_s) / (2 * overdrive))


def _closed_form():
    """Iref from the loop equation, a quadratic in sqrt(Iref), at its larger root. The smaller root, where
    it is positive, leaves M14 at the edge of conduction, outside the triode law."""
    root = sympy.Symbol("x", positive=True)
    quadratic = sympy.Poly(sympy.expand((loop.lhs - loop.rhs).subs(current, root ** 2)), root)
    if quadratic.degree() != 2:
        raise RuntimeError(f"the loop equation is of degree {quadratic.degree()} in sqrt(Iref)")
    a, b, c = quadratic.all_coeffs()
    return ((-b + sympy.sqrt(b ** 2 - 4 * a * c)) / (2 * a)) ** 2


IREF = _closed_form()
# the loop equation is Iref = (...) / L14
L14_FOR_CURRENT = loop.rhs * l14 / current


def interpolated(values):
    """Each fitted parameter as the quadratic in T through its values at the three temperatures."""
    temperatures = sorted(values)
    if len(temperatures) != 3:
        raise ValueError(f"the interpolation needs fits at three temperatures, not {temperatures}")
    return {name: sympy.interpolate([(t, values[t][name]) for t in temperatures], temp) for name in PARAMETERS}


def parameter_substitutions(values, stack=True):
    """M15 follows the law fitted on its stack of units, or with stack False the law of one unit at the
    same gate voltage, which is also that of one long device."""
    parameters = interpolated(values)
    suffix = "_stack" if stack else ""
    return {kprime: parameters["kprime"], vt: parameters["vt"], n_triode: parameters["n_triode"],
            vt_s: parameters["vt_s" + suffix], n_s: parameters["n_s" + suffix], n_eff: parameters["n_eff"],
            thermal: fits.BOLTZMANN * (temp + fits.KELVIN) / fits.CHARGE, width: fits.units()["stack"][0]}


def iref_expression(values, stack=True):
    """Symbolic Iref(L14, L15, mr, T) in A, with L in um and T in C, and n_eff at its 3.5 nA fit."""
    return IREF.subs(parameter_substitutions(values, stack))


def slope_expression(values, stack=True):
    return sympy.diff(iref_expression(values, stack), temp)


class Model:
    """Iref, its slope and the loop's amplification from the fits, with n_eff following the loop current."""

    def __init__(self, values, stack=True):
        substitutions = parameter_substitutions(values, stack)
        del substitutions[n_eff]
        geometry = (l15, ratio, temp, n_eff)
        self._iref = sympy.lambdify((l14,) + geometry, IREF.subs(substitutions), "numpy")
        self._l14 = sympy.lambdify((current,) + geometry, L14_FOR_CURRENT.subs(substitutions), "numpy")
        self._amplification = sympy.lambdify((current,) + geometry, amplification.subs(substitutions), "numpy")
        self._gate = sympy.lambdify((current,) + geometry, gate.subs(substitutions), "numpy")
        parameters = interpolated(values)
        self._n_eff = sympy.lambdify(temp, parameters["n_eff"], "numpy")
        self._n_eff_per_na = sympy.lambdify(temp, parameters["n_eff_per_na"], "numpy")

    def n_eff(self, iref, temperature):
        return float(self._n_eff(temperature)
                     + self._n_eff_per_na(temperature) * (iref - fits.PAIR_REFERENCE) * 1e9)

    def iref(self, l14_um, l15_um, mr, temperature=REFERENCE_TEMP):
        value = fits.PAIR_REFERENCE
        for _ in range(4):
            value = float(self._iref(l14_um, l15_um, mr, temperature, self.n_eff(value, temperature)))
        return value

    def l14(self, target, l15_um, mr, temperature=REFERENCE_TEMP):
        return float(self._l14(target, l15_um, mr, temperature, self.n_eff(target, temperature)))

    def gate(self, l14_um, l15_um, mr, temperature=REFERENCE_TEMP):
        iref = self.iref(l14_um, l15_um, mr, temperature)
        return float(self._gate(iref, l15_um, mr, temperature, self.n_eff(iref, temperature)))

    def amplification(self, l14_um, l15_um, mr, temperature=REFERENCE_TEMP):
        iref = self.iref(l14_um, l15_um, mr, temperature)
        return float(self._amplification(iref, l15_um, mr, temperature, self.n_eff(iref, temperature)))

    def slope(self, l14_um, l15_um, mr):
        """Least-squares slope over -20 to 85 C in A/K, as the tempco bench takes it."""
        currents = [self.iref(l14_um, l15_um, mr, t) for t in SLOPE_TEMPERATURES]
        return measure.slope(SLOPE_TEMPERATURES, currents)

    def derivative(self, l14_um, l15_um, mr, temperature=REFERENCE_TEMP, step=0.5):
        return (self.iref(l14_um, l15_um, mr, temperature + step)
                - self.iref(l14_um, l15_um, mr, temperature - step)) / (2 * step)


def first_sizing(mr, m15_units, unit_l=10, target_na=3.5, values=None):
    """M14 units of unit_l for target_na at tt and 27 C beside M15 of m15_units, with M15's stack law.
    The fits are run in a scratch folder when values is None."""
    if unit_l != fits.units()["stack"][1]:
        raise ValueError(f"the fits are of the {fits.units()['stack'][1]} um stack unit, not {unit_l} um")
    if values is None:
        with tempfile.TemporaryDirectory() as folder:
            values = fits.characterise(folder)
    exact = Model(values).l14(target_na * 1e-9, m15_units * unit_l, mr)
    units = max(1, round(exact / unit_l))
    return {"m14_units": units, "l14_um": units * unit_l, "l14_exact_um": exact}


# comparison with the stacked schematic

def sized(m14_units, m15_units, mr=None):
    size = copy.deepcopy(nabias.sizing())
    if mr is not None:
        size["mr"] = mr
    size["stack"]["m14_units"] = m14_units
    size["stack"]["m15_units"] = m15_units
    return size


def simulated(folder, size):
    """Iref (A) of the dc bench and slope (A/K) of the tempco bench, each in its own folder."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        dc = pool.submit(sim.run_bench, folder / "dc", "dc", size)
        tempco = pool.submit(sim.run_bench, folder / "tempco", "tempco", size)
        return float(dc.result()["iref_na"]) * 1e-9, float(tempco.result()["slope_pa_per_k"]) * 1e-12


def compare(folder, values, mr=None, m15_units=None, target_na=3.5, m14_units=None):
    """The formulas and the benches at one sizing, by default the committed mr and M15 with M14 from the formula."""
    committed = nabias.sizing()
    mr = committed["mr"] if mr is None else mr
    m15_units = committed["stack"]["m15_units"] if m15_units is None else m15_units
    if m14_units is None:
        m14_units = first_sizing(mr, m15_units, target_na=target_na, values=values)["m14_units"]
    unit_l = fits.units()["stack"][1]
    lengths = (m14_units * unit_l, m15_units * unit_l, mr)
    stack, long = Model(values), Model(values, stack=False)
    iref, slope = simulated(folder, sized(m14_units, m15_units, mr))
    return {"m14_units": m14_units, "m15_units": m15_units,
            "formula_na": stack.iref(*lengths) * 1e9, "long_device_formula_na": long.iref(*lengths) * 1e9,
            "simulated_na": iref * 1e9,
            "formula_pa_per_k": stack.slope(*lengths) * 1e12,
            "long_device_formula_pa_per_k": long.slope(*lengths) * 1e12,
            "derivative_pa_per_k": stack.derivative(*lengths) * 1e12,
            "simulated_pa_per_k": slope * 1e12,
            "gate_v": stack.gate(*lengths), "amplification": stack.amplification(*lengths)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m inulay.bias.derive FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        values = fits.characterise(folder / "fits")
    except fits.FitError as error:
        print(f"derive: {error}", file=sys.stderr)
        return 1
    print(fits.table(values))
    for name, value in compare(folder / "benches", values).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
