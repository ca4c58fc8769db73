"""The macro's behavioural model in numpy, and its fit to the block sweeps.

The equations are those of model/katydid.va. The model has three internal nodes: GATE, the
array's lumped base B and the collector CI behind the series resistance. The fit is done in the
current-controlled form, where the rail is one function of the collector current.
"""

from dataclasses import asdict, dataclass, fields

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
TNOM = 27.0


class FitError(ValueError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (np.asarray(temp, dtype=float) + KELVIN) / CHARGE


def softplus(x, width):
    return width * np.logaddexp(0.0, x / width)


def bisect(function, low, high, iterations=80):
    """Root of an increasing function on [low, high], element by element."""
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    low, high = np.broadcast_arrays(low, high)
    low, high = low.copy(), high.copy()
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        above = function(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


# detector

@dataclass
class Detector:
    r_det: float          # Ohm at 27 C
    tc1_det: float        # 1/K
    tc2_det: float        # 1/K^2
    is_str: float         # A, one junction at 27 C
    nf_str: float         # emission coefficient
    eg_str: float         # eV
    xti_str: float = 3.0
    n_str: int = 3        # junctions in the string

    def resistance(self, temp):
        delta = np.asarray(temp, dtype=float) - TNOM
        return self.r_det * (1 + self.tc1_det * delta + self.tc2_det * delta ** 2)

    def saturation(self, temp):
        ratio = (np.asarray(temp, dtype=float) + KELVIN) / (TNOM + KELVIN)
        return (self.is_str * ratio ** (self.xti_str / self.nf_str)
                * np.exp((ratio - 1) * self.eg_str / (self.nf_str * thermal_voltage(temp))))

    def string_current(self, voltage, temp):
        slope = self.n_str * self.nf_str * thermal_voltage(temp)
        return self.saturation(temp) * np.expm1(np.minimum(np.asarray(voltage, dtype=float) / slope, 600.0))

    def string_voltage(self, current, temp):
        slope = self.n_str * self.nf_str * thermal_voltage(temp)
        return slope * np.log1p(np.asarray(current, dtype=float) / self.saturation(temp))

    def gate(self, rail, temp):
        """GATE, where R_det's current equals the string's."""
        rail = np.asarray(rail, dtype=float)
        resistance = self.resistance(temp)
        return bisect(lambda gate: self.string_current(gate, temp) - (rail - gate) / resistance,
                      np.zeros_like(rail), np.maximum(rail, 0.0))

    def threshold_law(self, vtp, temp):
        """V_T = n·V_BE(I_T, T) + |V_TP| with I_T = |V_TP| / R_det."""
        return self.string_voltage(vtp / self.resistance(temp), temp) + vtp


def fit_resistor(temps, currents, voltage):
    """R_det(T) = r_det (1 + tc1 dT + tc2 dT^2) from its current at a fixed drop."""
    temps, currents = _vectors(temps, currents)
    if np.any(currents <= 0):
        raise FitError("R_det carries no current at some temperature")
    resistance = voltage / currents
    delta = temps - TNOM
    matrix = np.column_stack([np.ones_like(delta), delta, delta ** 2])
    coefficients, *_ = np.linalg.lstsq(matrix, resistance, rcond=None)
    r_det = coefficients[0]
    if not r_det > 0:
        raise FitError(f"R_det fits to {r_det:g} Ohm")
    return r_det, coefficients[1] / r_det, coefficients[2] / r_det


def fit_string(temps, currents, voltages, r_det, tc1_det, tc2_det, low=1e-9, high=1e-4):
    """The string's junction law from its voltage at each current and temperature."""
    temps, currents = _vectors(temps, currents)
    _, voltages = _vectors(temps, voltages)
    used = (currents >= low) & (currents <= high)
    if used.sum() < 10 or len(np.unique(temps[used])) < 2:
        raise FitError("the string sweep has too few points in its fitted range")
    temps, currents, voltages = temps[used], currents[used], voltages[used]

    def detector(x):
        return Detector(r_det, tc1_det, tc2_det, np.exp(x[0]), x[1], x[2])

    def residual(x):
        return detector(x).string_voltage(currents, temps) - voltages

    start = np.array([np.log(1e-17), 1.0, 1.1])
    result = least_squares(residual, start, bounds=([np.log(1e-30), 0.7, 0.3], [np.log(1e-9), 2.0, 2.0]),
                           x_scale=[1.0, 0.1, 0.1])
    if not result.success:
        raise FitError(f"string fit failed: {result.message}")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if rms > 0.01:
        raise FitError(f"string fit leaves {1000 * rms:.1f} mV rms")
    return detector(result.x), rms


# clamp

@dataclass
class Clamp:
    vtp: float            # V, MP threshold magnitude at the fit temperature
    tc_vtp: float         # V/K
    k_trig: float         # A/V^2, trigger current into B per squared overdrive
    s_trig: float         # V, width of the trigger's turn-on
    i_trig_max: float     # A, largest current that the trigger can put into B
    is_arr: float         # A, array saturation current
    nf_arr: float         # emission coefficient
    beta: float           # forward current gain at low injection
    ise: float            # A, base recombination saturation current
    ikf: float            # A, high-injection knee
    r_b: float            # Ohm, base bleed
    a_av: float           # avalanche multiplication prefactor
    b_av: float           # V, avalanche critical voltage
    r_on: float           # Ohm, series resistance of the array and its metal
    i_heat: float         # A, current at which self-heating doubles the series drop
    t_fit: float = TNOM   # C, temperature of the fit
    ne: float = 2.0       # emission coefficient of recombination

    def trigger_current(self, drop, temp):
        overdrive = np.asarray(drop, dtype=float) - (self.vtp + self.tc_vtp * (np.asarray(temp) - self.t_fit))
        square_law = self.k_trig * softplus(overdrive, self.s_trig) ** 2
        return square_law / (1 + square_law / self.i_trig_max)

    def multiplication(self, collector):
        return self.a_av * np.exp(-self.b_av / np.maximum(collector, 1e-3))

    def base_voltage(self, current, temp):
        return self.nf_arr * thermal_voltage(temp) * np.log1p(current / self.is_arr)

    def base_current(self, current, temp):
        base = self.base_voltage(current, temp)
        recombination = self.ise * np.expm1(np.minimum(base / (self.ne * thermal_voltage(temp)), 600.0))
        return current * (1 + current / self.ikf) / self.beta + recombination + base / self.r_b

    def series_drop(self, current):
        return self.r_on * current * (1 + current / self.i_heat)


@dataclass
class Model:
    detector: Detector
    clamp: Clamp
    i_leak: float = 0.0   # A at 1.2 V and 27 C, besides the string
    ea_leak: float = 0.5  # eV

    def leakage(self, rail, temp):
        temp = np.asarray(temp, dtype=float)
        activation = self.ea_leak / thermal_voltage(temp) * (1 - (temp + KELVIN) / (TNOM + KELVIN))
        return self.i_leak * np.exp(-activation) * np.asarray(rail, dtype=float) / 1.2

    def branch(self, current, temp, gate=None):
        """Rail and clamp current at each collector current, on the one branch that current control gives.

        The clamp current is the array's collector and avalanche current plus the trigger's, which the
        Darlington draws from VDD.
        """
        current = np.asarray(current, dtype=float)
        clamp = self.clamp
        needed = clamp.base_current(current, temp)
        if gate is None:
            def gate(rail):
                return self.detector.gate(rail, temp)

        def rail_at(collector):
            return collector + clamp.series_drop(current * (1 + clamp.multiplication(collector)))

        def balance(collector):
            rail = rail_at(collector)
            return clamp.trigger_current(rail - gate(rail), temp) + clamp.multiplication(collector) * current - needed

        collector = bisect(balance, np.zeros_like(current), np.full_like(current, 30.0), iterations=60)
        rail = rail_at(collector)
        total = clamp.trigger_current(rail - gate(rail), temp) + current * (1 + clamp.multiplication(collector))
        return rail, total

    def curve(self, temp, gate=None, low=1e-12, high=2.0, points=241):
        """The whole branch on a grid of collector currents."""
        return self.branch(np.logspace(np.log10(low), np.log10(high), points), temp, gate)

    def rail(self, clamp_current, temp, gate=None):
        """Rail at each clamp current, read off the branch past its last fold below that current."""
        rails, totals = self.curve(temp, gate)
        clamp_current = np.asarray(clamp_current, dtype=float)
        answer = np.empty_like(clamp_current)
        for index, level in np.ndenumerate(clamp_current):
            above = np.nonzero(totals >= level)[0]
            if len(above) == 0:
                raise FitError(f"the model's branch ends below {level:g} A")
            upper = above[0]
            if upper == 0:
                answer[index] = rails[0]
                continue
            share = (np.log(level) - np.log(totals[upper - 1])) / (np.log(totals[upper]) - np.log(totals[upper - 1]))
            answer[index] = rails[upper - 1] + share * (rails[upper] - rails[upper - 1])
        return answer

    def threshold(self, temp, level=1e-3, gate=None):
        """Rail at which the clamp current reaches level in a rising voltage sweep.

        A voltage sweep follows the branch up to its first fold and then jumps, so the answer is
        the highest rail on the branch before the clamp current first reaches level.
        """
        rails, totals = self.curve(temp, gate, high=level)
        above = np.nonzero(totals >= level)[0]
        end = above[0] + 1 if len(above) else len(rails)
        return float(np.max(rails[:end]))

    def parameters(self):
        values = asdict(self.detector) | asdict(self.clamp)
        values.update(i_leak=self.i_leak, ea_leak=self.ea_leak)
        return values


def gate_table(detector, temp, low=0.0, high=12.0, points=1201):
    """GATE against the rail on a grid, for fits that hold the detector fixed."""
    rails = np.linspace(low, high, points)
    gates = detector.gate(rails, temp)
    return lambda rail: np.interp(rail, rails, gates)


CLAMP_FITTED = ["vtp", "tc_vtp", "k_trig", "i_trig_max", "beta", "ise", "ikf", "r_b", "a_av", "b_av", "r_on", "i_heat"]
_LOGARITHMIC = {"k_trig", "i_trig_max", "beta", "ise", "ikf", "r_b", "a_av", "b_av", "r_on", "i_heat"}
_START = dict(vtp=0.45, tc_vtp=-1.5e-3, k_trig=2e-2, i_trig_max=2e-2, beta=300.0, ise=1e-16, ikf=0.5, r_b=1e4,
              a_av=50.0, b_av=15.0, r_on=1.0, i_heat=1.0)
_BOUNDS = dict(vtp=(0.05, 1.2), tc_vtp=(-6e-3, 3e-3), k_trig=(1e-6, 10.0), i_trig_max=(1e-4, 10.0), beta=(5.0, 1e5),
               ise=(1e-24, 1e-9), ikf=(1e-3, 100.0), r_b=(100.0, 1e8), a_av=(1e-3, 1e6), b_av=(0.5, 200.0),
               r_on=(1e-3, 20.0), i_heat=(1e-2, 1e3))


def held_gate(rail):
    return np.zeros_like(rail)


def fit_clamp(detector, branch, driven, temp, thresholds, is_arr, nf_arr, s_trig=0.04):
    """The trigger, snap and holding branch from the macro's DC characteristic.

    branch and driven are (clamp current, rail) points of the conducting branch at temp, the first
    of the macro and the second with GATE held at VSS; thresholds maps a temperature to the 1 mA
    point of a direct supply sweep there.
    """
    branch_current, branch_rail = _ordered(*branch)
    driven_current, driven_rail = _ordered(*driven)
    if len(branch_current) < 10:
        raise FitError("the conducting branch has fewer than 10 points")
    if len(thresholds) < 2:
        raise FitError("the threshold's drift needs two temperatures or more")
    tables = {t: gate_table(detector, t) for t in set(thresholds) | {temp}}
    names = CLAMP_FITTED

    def clamp(x):
        values = {name: (np.exp(value) if name in _LOGARITHMIC else value) for name, value in zip(names, x)}
        return Clamp(s_trig=s_trig, is_arr=is_arr, nf_arr=nf_arr, t_fit=temp, **values)

    def residual(x):
        model = Model(detector, clamp(x))
        branch = model.rail(branch_current, temp, tables[temp]) - branch_rail
        held = model.rail(driven_current, temp, held_gate) - driven_rail
        drift = [3.0 * (model.threshold(t, gate=tables[t]) - v) for t, v in sorted(thresholds.items())]
        return np.concatenate([branch, held, drift])

    def packed(values):
        return np.array([np.log(values[n]) if n in _LOGARITHMIC else values[n] for n in names])

    low = packed({n: _BOUNDS[n][0] for n in names})
    high = packed({n: _BOUNDS[n][1] for n in names})
    start = packed(_START)
    result = least_squares(residual, start, bounds=(low, high), x_scale="jac", max_nfev=400)
    if not np.all(np.isfinite(result.fun)):
        raise FitError("clamp fit ends on a point that is not finite")
    return clamp(result.x), result


def fit_junction(base, current, temp, low=1e-4, high=2e-2):
    """The array's lumped junction law from B2 against the clamp current."""
    base, current = _vectors(base, current)
    used = (current >= low) & (current <= high)
    if used.sum() < 5:
        raise FitError("the array's junction has fewer than 5 points in its fitted range")
    slope, intercept = np.polyfit(base[used], np.log(current[used]), 1)
    if not slope > 0:
        raise FitError("the array's current does not rise with its base voltage")
    return float(np.exp(intercept)), float(1 / (slope * thermal_voltage(temp)))


def fit_leakage(temps, rails, currents, detector):
    """Standby current besides the string: i_leak at 1.2 V and 27 C, and its activation energy."""
    temps, rails = _vectors(temps, rails)
    _, currents = _vectors(temps, currents)
    gates = detector.gate(rails, temps)
    rest = currents - (rails - gates) / detector.resistance(temps)
    if np.any(rest <= 0):
        raise FitError("the string alone draws more than the macro's standby current")
    ratio = (temps + KELVIN) / (TNOM + KELVIN)
    matrix = np.column_stack([np.ones_like(temps), (ratio - 1) / thermal_voltage(temps)])
    (log_current, activation), *_ = np.linalg.lstsq(matrix, np.log(rest * 1.2 / rails), rcond=None)
    return float(np.exp(log_current)), float(activation)


def card(model, name="katydid_card", extra=None):
    """The model's parameters as an ngspice .model line for the compiled Verilog-A."""
    values = model.parameters()
    values.update(extra or {})
    words = [f"{key}={float(value):.10g}" for key, value in values.items()]
    lines = [f".model {name} katydid"]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    return "\n".join(lines) + "\n"


def _ordered(x, y):
    x, y = _vectors(x, y)
    order = np.argsort(x, kind="stable")
    return x[order], y[order]


def _vectors(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 2:
        raise FitError("a fit needs two equal vectors of two points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("a fitted curve holds a value that is not finite")
    return x, y


def names():
    return [field.name for field in fields(Detector)] + [field.name for field in fields(Clamp)]
