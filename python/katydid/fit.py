"""The macro's behavioural model in numpy, and its fit to the block sweeps.

The equations are those of model/katydid.va. The model has five internal nodes: GATE, TAP above
the string's lowest junction, the array's lumped base B, the collector CI behind the series
resistance, and the reverse diode's anode behind its own. The clamp's fit is done in the current-controlled form, where the rail is one
function of the collector current.
"""

from dataclasses import asdict, dataclass, field, fields, replace

import numpy as np
from scipy.optimize import least_squares

from . import figures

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


def junction_saturation(saturation, emission, gap, exponent, temp):
    """A junction's saturation current at temp from its value at 27 C, with the usual gap and XTI law."""
    ratio = (np.asarray(temp, dtype=float) + KELVIN) / (TNOM + KELVIN)
    return saturation * ratio ** (exponent / emission) * np.exp((ratio - 1) * gap / (emission * thermal_voltage(temp)))


def activation(energy, temp):
    """exp(energy (T/T_0 - 1)/V_t), which is 1 at 27 C and rises with temperature for a positive energy."""
    temp = np.asarray(temp, dtype=float)
    return np.exp(energy / thermal_voltage(temp) * ((temp + KELVIN) / (TNOM + KELVIN) - 1))


# detector

# V, the keeper's gate law: its level of reference and the softening of its power at 0 V
TAP_LEVEL = 0.4
TAP_SOFT = 1e-3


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
    i_gox: float = 0.0    # A at 1.2 V, gate tunnelling of MP from GATE
    v_gox: float = 0.1    # V, rise of GATE for each factor of e in that current
    g_gate: float = 0.0   # S, GATE to VSS, ngspice's gmin across the junctions on GATE
    i_cs_str: float = 0.0  # A at 27 C, the string's collector-substrate junctions
    ea_cs_str: float = 0.9  # eV
    i_gtap: float = 0.0   # A at 0.4 V and 27 C, the keeper's gate on TAP
    ea_gtap: float = 0.0  # eV
    p_gtap: float = 3.0   # power of V(TAP) in that current

    def resistance(self, temp):
        delta = np.asarray(temp, dtype=float) - TNOM
        return self.r_det * (1 + self.tc1_det * delta + self.tc2_det * delta ** 2)

    def saturation(self, temp):
        return junction_saturation(self.is_str, self.nf_str, self.eg_str, self.xti_str, temp)

    def tap_load(self, tap, temp):
        """The keeper's gate current from TAP. It is odd in TAP, and the 1 mV under the power keeps
        its slope finite at 0 V."""
        tap = np.asarray(tap, dtype=float)
        return (self.i_gtap * activation(self.ea_gtap, temp) * tap
                * ((tap ** 2 + TAP_SOFT ** 2) / TAP_LEVEL ** 2) ** ((self.p_gtap - 1) / 2))

    def string_current(self, voltage, temp):
        """Current into the string's top, n_str - 1 junctions to TAP and one from TAP to VSS, with the
        keeper's gate on TAP."""
        voltage = np.asarray(voltage, dtype=float)
        saturation, slope = self.saturation(temp), self.nf_str * thermal_voltage(temp)
        if self.i_gtap == 0:
            return saturation * np.expm1(np.minimum(voltage / (self.n_str * slope), 600.0))

        def upper(tap):
            return saturation * np.expm1(np.minimum((voltage - tap) / ((self.n_str - 1) * slope), 600.0))

        def balance(tap):
            return saturation * np.expm1(np.minimum(tap / slope, 600.0)) + self.tap_load(tap, temp) - upper(tap)

        tap = bisect(balance, np.minimum(voltage, 0.0), np.maximum(voltage, 0.0), iterations=60)
        return upper(tap)

    def string_voltage(self, current, temp):
        """The string's voltage at each current, without the keeper's load."""
        slope = self.n_str * self.nf_str * thermal_voltage(temp)
        return slope * np.log1p(np.asarray(current, dtype=float) / self.saturation(temp))

    def gate_leakage(self, gate, temp):
        """GATE's other loads: MP's gate tunnelling, the string's collector-substrate junctions and the floor."""
        gate = np.asarray(gate, dtype=float)
        return (self.i_gox * gate / 1.2 * np.exp(np.minimum((gate - 1.2) / self.v_gox, 600.0)) + self.g_gate * gate
                + self.i_cs_str * activation(self.ea_cs_str, temp) * np.tanh(gate / thermal_voltage(temp)))

    def gate(self, rail, temp):
        """GATE, where R_det's current equals the string's and the gates' together."""
        rail = np.asarray(rail, dtype=float)
        resistance = self.resistance(temp)
        return bisect(lambda gate: (self.string_current(gate, temp) + self.gate_leakage(gate, temp)
                                    - (rail - gate) / resistance),
                      np.zeros_like(rail), np.maximum(rail, 0.0), iterations=60)

    def current(self, rail, temp):
        """R_det's current, which the string and the gates on GATE take to VSS."""
        rail = np.asarray(rail, dtype=float)
        return (rail - self.gate(rail, temp)) / self.resistance(temp)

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

    # nf_str may fall to 0.5, so that a string with a junction short still gives its best point;
    # the bench prints the rms and the threshold rows judge the outcome
    start = np.array([np.log(1e-17), 1.0, 1.1])
    result = least_squares(residual, start, bounds=([np.log(1e-30), 0.5, 0.3], [np.log(1e-9), 2.0, 2.0]),
                           x_scale=[1.0, 0.1, 0.1])
    if not np.all(np.isfinite(result.fun)):
        raise FitError("the string fit ends on a point that is not finite")
    return detector(result.x), float(np.sqrt(np.mean(result.fun ** 2)))


# reverse diode

@dataclass
class Reverse:
    is_rev: float = 3.8e-14   # A at 27 C
    n_rev: float = 1.0        # emission coefficient
    r_rev: float = 0.05       # Ohm, series resistance
    eg_rev: float = 1.11      # eV
    xti_rev: float = 3.0
    g_rev: float = 0.0        # S, ngspice's gmin across the diode's junctions

    def saturation(self, temp):
        return junction_saturation(self.is_rev, self.n_rev, self.eg_rev, self.xti_rev, temp)

    def voltage(self, current, temp):
        """Drop from VSS to VDD at each forward current, the junction's and the series resistance's."""
        current = np.asarray(current, dtype=float)
        slope = self.n_rev * thermal_voltage(temp)
        return slope * np.log1p(current / self.saturation(temp)) + self.r_rev * current

    def leakage(self, rail, temp):
        """Current from VDD to VSS with the diode reverse biased by the rail."""
        rail = np.asarray(rail, dtype=float)
        slope = self.n_rev * thermal_voltage(temp)
        return -self.saturation(temp) * np.expm1(-rail / slope) + self.g_rev * rail


def fit_series(diode, voltages, currents, temp, low=0.05, reach=0.3):
    """The diode with the series resistance that the macro's negative branch adds to it.

    The macro's drop is the leaf's law plus the metal to it. Below tens of milliamperes the array's
    collector-substrate junctions share the current, so only the points above low enter, where
    the reverse diode carries it. A least-squares slope through the origin gives the extra
    resistance, which must not be negative."""
    currents, voltages = _ordered(currents, voltages)
    if currents[-1] < reach:
        raise FitError(f"the macro's negative sweep ends at {currents[-1]:.3g} A, short of {reach:g} A")
    used = currents >= low
    if used.sum() < 10:
        raise FitError(f"the macro's negative sweep has {used.sum()} points above {low:g} A")
    current, excess = currents[used], voltages[used] - diode.voltage(currents[used], temp)
    extra = float(np.dot(current, excess) / np.dot(current, current))
    if extra < 0:
        raise FitError(f"the macro's negative branch drops less than its reverse diode ({1000 * extra:.1f} mOhm)")
    rms = float(np.sqrt(np.mean((excess - extra * current) ** 2)))
    return replace(diode, r_rev=diode.r_rev + extra), rms


def fit_reverse(voltages, currents, temp, low=1e-6, reach=0.3, points=80):
    """The reverse diode's law and series resistance from its forward drop at each current.

    The points are resampled on a log grid of the current, so every decade counts alike. The sweep
    must reach well into the series resistance, or r_rev is only a guess.
    """
    currents, voltages = _ordered(currents, voltages)
    if currents[-1] < reach:
        raise FitError(f"the diode's forward sweep ends at {currents[-1]:.3g} A, short of {reach:g} A")
    used = currents >= low
    if used.sum() < 20:
        raise FitError(f"the diode's forward sweep has {used.sum()} points above {low:g} A")
    currents, voltages = currents[used], voltages[used]
    if np.any(np.diff(voltages) < 0):
        raise FitError("the diode's forward drop falls as its current rises")
    grid = np.geomspace(currents[0], currents[-1], points)
    target = np.interp(np.log(grid), np.log(currents), voltages)

    def diode(x):
        return Reverse(is_rev=float(np.exp(x[0])), n_rev=float(x[1]), r_rev=float(np.exp(x[2])))

    def residual(x):
        return diode(x).voltage(grid, temp) - target

    unit = Reverse(is_rev=1.0, n_rev=1.0)
    start_is = grid[0] / np.expm1(target[0] / thermal_voltage(temp)) / unit.saturation(temp)
    start = np.array([np.log(start_is), 1.0, np.log(0.1)])
    bounds = ([np.log(1e-40), 0.8, np.log(1e-4)], [np.log(1e-6), 2.5, np.log(100.0)])
    result = least_squares(residual, np.clip(start, *bounds), bounds=bounds, x_scale="jac")
    if not np.all(np.isfinite(result.fun)):
        raise FitError("the diode fit ends on a point that is not finite")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if rms > 0.01:
        raise FitError(f"the diode fit leaves {1000 * rms:.1f} mV rms")
    return diode(result.x), rms


# standby laws

@dataclass
class Leakage:
    """MP's off current and the array's collector-substrate junctions in standby."""
    i_mp: float = 0.0         # A at 27 C with GATE at VDD
    ea_mp: float = 0.5        # eV
    n_mp: float = 1.5         # slope factor of V(VDD, GATE)
    i_mp_max: float = 1e-6    # A, where the off law stops and leaves MP to the trigger law
    i_cs: float = 0.0         # A at 27 C, the whole array
    ea_cs: float = 0.9        # eV
    g_cs: float = 0.0         # S, ngspice's gmin across the array's junctions

    def driver(self, rail, gate, temp):
        """MP's off current from VDD, exponential in V(VDD, GATE) and held under i_mp_max."""
        rail = np.asarray(rail, dtype=float)
        slope = self.n_mp * thermal_voltage(temp)
        off = self.i_mp * activation(self.ea_mp, temp) * np.exp(np.minimum((rail - gate) / slope, 600.0))
        return off / (1 + off / self.i_mp_max) * np.tanh(rail / thermal_voltage(temp))

    def array(self, rail, temp):
        """The collector-substrate junctions' current from VDD, saturated a few V_t up the rail."""
        rail = np.asarray(rail, dtype=float)
        return self.i_cs * activation(self.ea_cs, temp) * np.tanh(rail / thermal_voltage(temp)) + self.g_cs * rail


# A, ngspice's default absolute current tolerance. The laws are fitted in ln(I + ABSTOL), so that
# parts of the transistors' standby current under about a picoampere, which the simulator resolves
# no better, count for little
ABSTOL = 1e-12

# parts of the transistors' standby current, each with its own law
STANDBY_PARTS = ("string", "driver", "array", "reverse")


def fit_law(law, start, bounds, measured):
    """The parameters of law that give the measured currents best in ln(I + ABSTOL), and the rms of
    that residual. The best point is returned whether or not the fit converged."""
    measured = np.asarray(measured, dtype=float)
    if measured.size < 5:
        raise FitError(f"a standby law needs 5 points or more, not {measured.size}")
    if not np.all(np.isfinite(measured)):
        raise FitError("a standby current is not a finite number")
    target = np.log(np.maximum(measured, 0.0) + ABSTOL)

    def residual(x):
        return np.log(np.maximum(law(x), 0.0) + ABSTOL) - target

    lower, upper = (np.asarray(bound, dtype=float) for bound in bounds)
    result = least_squares(residual, np.clip(start, lower, upper), bounds=(lower, upper), x_scale="jac")
    if not np.all(np.isfinite(result.fun)):
        raise FitError("a standby law ends on a point that is not finite")
    return result.x, float(np.sqrt(np.mean(result.fun ** 2)))


def fit_gate_loads(detector, temps, rails, currents):
    """The loads on GATE and TAP from R_det's current in standby, with R_det and the string held:
    MP's gate tunnelling, the floor, the string's collector-substrate junctions and the keeper's gate."""
    temps, rails = _vectors(temps, rails)
    _, currents = _vectors(temps, currents)

    def loaded(x):
        return replace(detector, i_gox=float(np.exp(x[0])), v_gox=float(np.exp(x[1])), g_gate=float(np.exp(x[2])),
                       i_cs_str=float(np.exp(x[3])), ea_cs_str=float(x[4]), i_gtap=float(np.exp(x[5])),
                       ea_gtap=float(x[6]), p_gtap=float(x[7]))

    start = [np.log(1e-12), np.log(0.1), np.log(1e-12), np.log(1e-13), 0.9, np.log(1e-10), 0.1, 3.0]
    bounds = ([np.log(1e-18), np.log(0.02), np.log(1e-16), np.log(1e-21), -0.5, np.log(1e-18), -1.0, 1.0],
              [np.log(1e-6), np.log(2.0), np.log(1e-6), np.log(1e-6), 2.5, np.log(1e-6), 2.0, 6.0])
    x, rms = fit_law(lambda x: loaded(x).current(rails, temps), start, bounds, currents)
    return loaded(x), rms


def fit_driver(detector, temps, rails, currents, leakage=None):
    """MP's off law from the trigger's standby current, with GATE from the detector's law."""
    temps, rails = _vectors(temps, rails)
    _, currents = _vectors(temps, currents)
    gates = detector.gate(rails, temps)
    leakage = leakage or Leakage()

    def law(x):
        return replace(leakage, i_mp=float(np.exp(x[0])), ea_mp=float(x[1]), n_mp=float(x[2]))

    bounds = ([np.log(1e-21), -0.5, 0.5], [np.log(1e-6), 2.5, 5.0])
    x, rms = fit_law(lambda x: law(x).driver(rails, gates, temps), [np.log(1e-12), 0.5, 1.5], bounds, currents)
    return law(x), rms


def fit_array_leakage(temps, rails, currents, leakage=None):
    """The array's collector-substrate law from the collectors' standby current."""
    temps, rails = _vectors(temps, rails)
    _, currents = _vectors(temps, currents)
    leakage = leakage or Leakage()

    def law(x):
        return replace(leakage, i_cs=float(np.exp(x[0])), ea_cs=float(x[1]), g_cs=float(np.exp(x[2])))

    bounds = ([np.log(1e-21), -0.5, np.log(1e-16)], [np.log(1e-5), 2.5, np.log(1e-6)])
    x, rms = fit_law(lambda x: law(x).array(rails, temps), [np.log(1e-12), 0.9, np.log(1e-11)], bounds, currents)
    return law(x), rms


def fit_reverse_leakage(diode, temps, rails, currents):
    """The reverse diode's gap and floor from its standby current, with its saturation current at
    27 C and its emission coefficient held from the forward sweep."""
    temps, rails = _vectors(temps, rails)
    _, currents = _vectors(temps, currents)

    def law(x):
        return replace(diode, eg_rev=float(x[0]), g_rev=float(np.exp(x[1])))

    bounds = ([0.3, np.log(1e-16)], [2.5, np.log(1e-6)])
    x, rms = fit_law(lambda x: law(x).leakage(rails, temps), [diode.eg_rev, np.log(1e-12)], bounds, currents)
    return law(x), rms


def fit_standby_laws(detector, reverse, temps, rails, parts):
    """Each part's law from its own standby current. parts maps each of STANDBY_PARTS to its
    current at the given temperatures and rails. Returns the detector with its gate loads, the
    Leakage, the reverse diode with its gap, and the rms of each fit in ln(I + ABSTOL)."""
    missing = [name for name in STANDBY_PARTS if name not in parts]
    if missing:
        raise FitError(f"no standby current for {', '.join(missing)}")
    if len(np.unique(np.asarray(temps, dtype=float))) < 2:
        raise FitError("the standby laws need two temperatures or more")
    detector, string_rms = fit_gate_loads(detector, temps, rails, parts["string"])
    leakage, driver_rms = fit_driver(detector, temps, rails, parts["driver"])
    leakage, array_rms = fit_array_leakage(temps, rails, parts["array"], leakage)
    reverse, reverse_rms = fit_reverse_leakage(reverse, temps, rails, parts["reverse"])
    return detector, leakage, reverse, dict(string=string_rms, driver=driver_rms, array=array_rms,
                                            reverse=reverse_rms)


# clamp

@dataclass
class Clamp:
    vtp: float            # V, MP threshold magnitude at the fit temperature
    tc_vtp: float         # V/K
    k_trig: float         # A/V^2, trigger current into B per squared overdrive
    s_trig: float         # V, width of the trigger's turn-on at t_fit, in proportion to absolute temperature
    i_trig_max: float     # A, largest current that the trigger can put into B
    i_keep: float         # A, keeper's sink from B with GATE at 1.2 V
    is_arr: float         # A, array saturation current at 27 C
    nf_arr: float         # emission coefficient
    beta: float           # forward current gain at low injection
    ise: float            # A, base recombination saturation current
    ikf: float            # A, high-injection knee
    r_b: float            # Ohm, base bleed
    a_av: float           # avalanche multiplication prefactor
    b_av: float           # V, avalanche critical voltage at 27 C
    r_on: float           # Ohm, series resistance of the array and its metal at 27 C
    i_heat: float         # A, current at which self-heating doubles the series drop
    t_fit: float = TNOM   # C, temperature of the trigger's vtp and s_trig
    ne: float = 2.0       # emission coefficient of recombination
    v_keep: float = 0.1   # V, B at which the keeper's sink is three quarters of its full value
    eg_arr: float = 1.11  # eV
    xti_arr: float = 3.0
    tc_bav: float = 0.0   # 1/K
    tc_ron: float = 0.0   # 1/K
    tc2_vtp: float = 0.0  # V/K^2

    def trigger_current(self, drop, temp):
        overdrive = np.asarray(drop, dtype=float) - self.trigger_threshold(temp)
        width = self.s_trig * (np.asarray(temp, dtype=float) + KELVIN) / (self.t_fit + KELVIN)
        square_law = self.k_trig * softplus(overdrive, width) ** 2
        return square_law / (1 + square_law / self.i_trig_max)

    def trigger_threshold(self, temp):
        delta = np.asarray(temp, dtype=float) - self.t_fit
        return self.vtp + self.tc_vtp * delta + self.tc2_vtp * delta ** 2

    def saturation(self, temp):
        return junction_saturation(self.is_arr, self.nf_arr, self.eg_arr, self.xti_arr, temp)

    def avalanche_voltage(self, temp):
        return self.b_av * (1 + self.tc_bav * (np.asarray(temp, dtype=float) - TNOM))

    def on_resistance(self, temp):
        return self.r_on * (1 + self.tc_ron * (np.asarray(temp, dtype=float) - TNOM))

    def multiplication(self, collector, temp):
        return self.a_av * np.exp(-self.avalanche_voltage(temp) / np.maximum(collector, 1e-3))

    def base_voltage(self, current, temp):
        return self.nf_arr * thermal_voltage(temp) * np.log1p(current / self.saturation(temp))

    def keeper(self, base, gate):
        """MN's sink from B: square in GATE, full once B is a few tenths of a volt up."""
        return self.i_keep * (np.asarray(gate, dtype=float) / 1.2) ** 2 * np.tanh(np.asarray(base) / self.v_keep)

    def base_current(self, current, temp, gate=0.0):
        base = self.base_voltage(current, temp)
        recombination = self.ise * np.expm1(np.minimum(base / (self.ne * thermal_voltage(temp)), 600.0))
        return (current * (1 + current / self.ikf) / self.beta + recombination + base / self.r_b
                + self.keeper(base, gate))

    def series_drop(self, current, temp):
        return self.on_resistance(temp) * current * (1 + current / self.i_heat)


@dataclass
class Model:
    detector: Detector
    clamp: Clamp
    leakage: Leakage = field(default_factory=Leakage)
    reverse: Reverse = field(default_factory=Reverse)

    def branch(self, current, temp, gate=None):
        """Rail and clamp current at each collector current, on the one branch that current control gives.

        The clamp current is the array's collector and avalanche current plus the trigger's, which the
        Darlington draws from VDD.
        """
        current = np.asarray(current, dtype=float)
        clamp = self.clamp
        if gate is None:
            def gate(rail):
                return self.detector.gate(rail, temp)

        # what does not move with the collector's voltage, out of the bisection's loop
        base = clamp.base_voltage(current, temp)
        bled = clamp.base_current(current, temp)
        avalanche = clamp.avalanche_voltage(temp)
        resistance = clamp.on_resistance(temp)
        threshold = clamp.trigger_threshold(temp)
        width = clamp.s_trig * (np.asarray(temp, dtype=float) + KELVIN) / (clamp.t_fit + KELVIN)

        def trigger(drop):
            square_law = clamp.k_trig * softplus(drop - threshold, width) ** 2
            return square_law / (1 + square_law / clamp.i_trig_max)

        def operating(collector):
            multiplication = clamp.a_av * np.exp(-avalanche / np.maximum(collector, 1e-3))
            total = current * (1 + multiplication)
            rail = collector + resistance * total * (1 + total / clamp.i_heat)
            return multiplication, rail

        def balance(collector):
            multiplication, rail = operating(collector)
            held = gate(rail)
            return trigger(rail - held) + multiplication * current - bled - clamp.keeper(base, held)

        collector = bisect(balance, np.zeros_like(current), np.full_like(current, 30.0), iterations=40)
        multiplication, rail = operating(collector)
        return rail, trigger(rail - gate(rail)) + current * (1 + multiplication)

    def curve(self, temp, gate=None, low=1e-12, high=2.0, points=241):
        """The whole branch on a grid of collector currents."""
        return self.branch(np.logspace(np.log10(low), np.log10(high), points), temp, gate)

    def curves(self, temps, gate, highs, low=1e-12, points=241):
        """Several branches in one pass, row k at temps[k] up to the collector current highs[k].

        gate takes the rails as rows, as stacked_gates gives it. The fit calls this thousands of
        times, and one pass over all rows costs little more than one row.
        """
        temps = np.asarray(temps, dtype=float)[:, None]
        steps = np.linspace(0.0, 1.0, points)[None, :]
        bottom = np.log10(low)
        grid = 10 ** (bottom + (np.log10(np.asarray(highs, dtype=float))[:, None] - bottom) * steps)
        return self.branch(grid, temps, gate)

    def rail(self, clamp_current, temp, gate=None, curve=None):
        """Rail at each clamp current, read off the branch past its last fold below that current."""
        rails, totals = curve if curve is not None else self.curve(temp, gate)
        clamp_current = np.asarray(clamp_current, dtype=float)
        levels = clamp_current.reshape(-1, 1)
        reached = totals[None, :] >= levels
        if not reached.any(axis=1).all():
            raise FitError(f"the model's branch ends below {clamp_current.max():g} A")
        upper = np.argmax(reached, axis=1)
        lower = np.maximum(upper - 1, 0)
        with np.errstate(divide="ignore", invalid="ignore"):
            share = ((np.log(levels[:, 0]) - np.log(totals[lower])) / (np.log(totals[upper]) - np.log(totals[lower])))
        answer = np.where(upper == 0, rails[0], rails[lower] + share * (rails[upper] - rails[lower]))
        return answer.reshape(clamp_current.shape)

    def rising(self, temp, gate=None, level=1e-3, curve=None):
        """The branch from the lowest collector current up to level or to its first fold."""
        rails, totals = curve if curve is not None else self.curve(temp, gate, high=level)
        above = np.nonzero(totals >= level)[0]
        end = above[0] + 1 if len(above) else len(rails)
        return rails[:end], totals[:end]

    def threshold(self, temp, level=1e-3, gate=None, rising=None):
        """Rail at which the clamp current reaches level in a rising voltage sweep.

        A voltage sweep follows the branch up to its first fold and then jumps, so the answer is
        the highest rail on the branch before the clamp current first reaches level.
        """
        rails, _ = rising if rising is not None else self.rising(temp, gate, level)
        return float(np.max(rails))

    def supply(self, rail, temp, gate=None, rising=None):
        """Standby supply current at each rail below the threshold: string, clamp, leakage and reverse diode."""
        rising = rising if rising is not None else self.rising(temp, gate)
        return self.clamp_standby(rail, rising) + self.other_standby(rail, temp)

    def clamp_standby(self, rail, rising):
        """The clamp's share of the standby current, read off the rising branch below its first fold."""
        rails, totals = rising
        fold = np.nonzero(np.diff(rails) <= 0)[0]
        end = fold[0] + 1 if len(fold) else len(rails)
        log_clamp = np.interp(rail, rails[:end], np.log(np.maximum(totals[:end], 1e-300)), left=-np.inf)
        return np.exp(log_clamp)

    def standby_parts(self, rail, temp):
        """The standby current of the string, MP, the array's junctions and the reverse diode."""
        rail = np.asarray(rail, dtype=float)
        gate = self.detector.gate(rail, temp)
        return {"string": (rail - gate) / self.detector.resistance(temp),
                "driver": self.leakage.driver(rail, gate, temp),
                "array": self.leakage.array(rail, temp),
                "reverse": self.reverse.leakage(rail, temp)}

    def other_standby(self, rail, temp):
        """The standby current besides the clamp's own."""
        return sum(self.standby_parts(rail, temp).values())

    def parameters(self):
        return asdict(self.detector) | asdict(self.clamp) | asdict(self.leakage) | asdict(self.reverse)


class GateTable:
    """GATE against the rail on a uniform grid, for fits that hold the detector fixed."""

    def __init__(self, detector, temp, low=0.0, high=12.0, points=1201):
        self.rails = np.linspace(low, high, points)
        self.gates = detector.gate(self.rails, temp)

    def __call__(self, rail):
        return np.interp(rail, self.rails, self.gates)


def gate_table(detector, temp, low=0.0, high=12.0, points=1201):
    return GateTable(detector, temp, low, high, points)


def stacked_gates(tables):
    """One GATE look-up for rails in rows, row k through tables[k], or held at VSS where that is None."""
    grid = next(table.rails for table in tables if table is not None)
    gates = np.array([np.zeros_like(grid) if table is None else table.gates for table in tables])
    rows = np.arange(len(tables))[:, None]
    step = grid[1] - grid[0]

    def gate(rail):
        position = np.clip((rail - grid[0]) / step, 0, len(grid) - 1)
        lower = np.minimum(position.astype(int), len(grid) - 2)
        share = position - lower
        return gates[rows, lower] * (1 - share) + gates[rows, lower + 1] * share

    return gate


CLAMP_FITTED = ["vtp", "tc_vtp", "tc2_vtp", "k_trig", "s_trig", "i_trig_max", "i_keep", "beta", "ise", "ikf", "r_b",
                "a_av", "b_av", "tc_bav", "r_on", "tc_ron", "i_heat"]
_LOGARITHMIC = {"k_trig", "s_trig", "i_trig_max", "i_keep", "beta", "ise", "ikf", "r_b", "a_av", "b_av", "r_on",
                "i_heat"}
_START = dict(vtp=0.45, tc_vtp=-1.5e-3, tc2_vtp=0.0, k_trig=2e-2, s_trig=0.04, i_trig_max=2e-2, i_keep=1e-6, beta=300.0,
              ise=1e-16, ikf=0.5, r_b=1e4, a_av=50.0, b_av=15.0, tc_bav=0.0, r_on=1.0, tc_ron=0.0, i_heat=1.0)
_BOUNDS = dict(vtp=(0.05, 1.2), tc_vtp=(-6e-3, 3e-3), tc2_vtp=(-5e-5, 5e-5), k_trig=(1e-6, 10.0), s_trig=(5e-3, 0.5),
               i_trig_max=(1e-4, 10.0), i_keep=(1e-10, 1e-3), beta=(5.0, 1e5), ise=(1e-24, 1e-9), ikf=(1e-3, 100.0),
               r_b=(10.0, 1e8), a_av=(1e-3, 1e6), b_av=(0.5, 200.0), tc_bav=(-5e-3, 1e-2), r_on=(1e-3, 20.0),
               tc_ron=(-5e-3, 1e-2), i_heat=(1e-2, 1e3))

# V, the array's base-emitter voltage on the conducting branch, for the bleed's start
ONE_VBE = 0.85

# weights of the residuals, in volts of rail: a threshold counts ten times, and a factor of e in
# the standby current counts as 50 mV
THRESHOLD_WEIGHT = 10.0
STANDBY_VOLTS = 0.05

# V, how far below the threshold the branch must start at its lowest collector current. A branch that
# starts at its own highest rail folds below the grid, and its threshold is then the grid's, not the
# model's; the fit found such points at the fast corner, where the compiled model fired 0.3 V higher
FLOOR_MARGIN = 0.1

# the clamp fit stops once a step gains less than this share of its cost. With scipy's 1e-8 it
# takes ten times as long over three temperatures, and the model's figures move by a few mV at most
CLAMP_FTOL = 1e-5


def held_gate(rail):
    return np.zeros_like(rail)


def fit_clamp(detector, branch, driven, thresholds, standby, junction, trigger_peak, reverse=None, leakage=None):
    """The trigger, snap, holding branch and standby current from the macro's DC characteristics.

    branch and driven map a temperature to (clamp current, rail) points of the conducting branch
    there, the first of the macro and the second with GATE held at VSS. thresholds maps a temperature
    to the 1 mA point of a direct supply sweep there, and standby maps it to (rail, supply current)
    points of the same sweep below the threshold. junction holds the array's fitted is_arr, nf_arr,
    eg_arr and xti_arr. trigger_peak is the largest current that the trigger put into the array's
    bases during the transistors' discharge: the DC curves set only the trigger's current less the
    bleed's, so the pulse sets how much current the trigger can give, and the bleed starts at the
    one that sinks that current at one V_BE. reverse is the fitted reverse diode, whose leakage is
    part of the standby current. The detector's gate loads and the leakage laws come fitted from the
    standby split and are held. Returns the fitted Model and the fit's result.
    """
    reverse = reverse or Reverse()
    leakage = leakage or Leakage()
    if not trigger_peak > 0:
        raise FitError("the trigger put no current into the array's bases during the discharge")
    if len(branch) < 2 or set(driven) != set(branch):
        raise FitError("the conducting branch's temperature laws need both branches at two temperatures or more")
    branch = {t: _ordered(*points) for t, points in branch.items()}
    driven = {t: _ordered(*points) for t, points in driven.items()}
    for t in branch:
        if len(branch[t][0]) < 10 or len(driven[t][0]) < 10:
            raise FitError(f"a conducting branch at {t:g} C has fewer than 10 points")
    if len(thresholds) < 2:
        raise FitError("the threshold's drift needs two temperatures or more")
    if set(standby) != set(thresholds):
        raise FitError("the standby current needs the threshold's temperatures")
    standby = {t: _ordered(*points) for t, points in standby.items()}
    for t, (rails, currents) in standby.items():
        if len(rails) < 5 or np.any(currents <= 0):
            raise FitError(f"the standby current at {t:g} C needs 5 positive points or more")
    tables = {t: gate_table(detector, t) for t in set(thresholds) | set(branch)}

    def model_of(x, names, fixed):
        values = {name: (np.exp(value) if name in _LOGARITHMIC else value) for name, value in zip(names, x)}
        clamp = Clamp(**junction, **(fixed | values))
        return Model(detector, clamp, leakage, reverse)

    # the standby current besides the clamp's does not move in this fit
    others = {t: Model(detector, None, leakage, reverse).other_standby(standby[t][0], t) for t in thresholds}

    def residual_of(with_standby):
        """The residual, with every curve of one evaluation worked out in one pass: both branches at
        each temperature, then the rise to the threshold at each temperature."""
        temps = sorted(branch)
        rows = ([(t, tables[t], 2.0) for t in temps] + [(t, None, 2.0) for t in temps]
                + [(t, tables[t], 1e-3) for t in sorted(thresholds)])
        gates = stacked_gates([row[1] for row in rows])

        def residual(model):
            rails, totals = model.curves([row[0] for row in rows], gates, [row[2] for row in rows])
            curves = iter(zip(rails, totals))
            parts = [model.rail(branch[t][0], t, curve=next(curves)) - branch[t][1] for t in temps]
            parts += [model.rail(driven[t][0], t, curve=next(curves)) - driven[t][1] for t in temps]
            for t in sorted(thresholds):
                rising = model.rising(t, curve=next(curves))
                parts.append([THRESHOLD_WEIGHT * (model.threshold(t, rising=rising) - thresholds[t]),
                              THRESHOLD_WEIGHT * softplus(rising[0][0] - thresholds[t] + FLOOR_MARGIN, 0.01)])
                if with_standby:
                    rail, current = standby[t]
                    parts.append(STANDBY_VOLTS * np.log((model.clamp_standby(rail, rising) + others[t]) / current))
            return np.concatenate(parts)

        return residual

    limits = _BOUNDS | {"i_trig_max": (trigger_peak, _BOUNDS["i_trig_max"][1])}
    start = _START | {"i_trig_max": 2 * trigger_peak, "r_b": ONE_VBE / (2 * trigger_peak)}

    def solve(names, start, fixed, residual):
        def packed(values):
            return np.array([np.log(values[n]) if n in _LOGARITHMIC else values[n] for n in names])

        bounds = (packed({n: limits[n][0] for n in names}), packed({n: limits[n][1] for n in names}))
        result = least_squares(lambda x: residual(model_of(x, names, fixed)), packed(start),
                               bounds=bounds, x_scale="jac", ftol=CLAMP_FTOL, max_nfev=400)
        if not np.all(np.isfinite(result.fun)):
            raise FitError("clamp fit ends on a point that is not finite")
        return model_of(result.x, names, fixed), result

    # first the conducting branches and the thresholds, with the trigger's turn-on width held and no
    # keeper; then everything again from there, with the standby current too
    held = {"s_trig": start["s_trig"], "i_keep": 0.0}
    first, _ = solve([name for name in CLAMP_FITTED if name not in held], start, held, residual_of(False))
    again = {name: getattr(first.clamp, name) for name in CLAMP_FITTED} | {"i_keep": start["i_keep"]}
    return solve(CLAMP_FITTED, again, {}, residual_of(True))


def fit_junction(sweeps, low=1e-4, high=2e-2):
    """The array's lumped junction law from B2 against the clamp current at three temperatures or more.

    sweeps maps a temperature to (B2, clamp current). With nf_arr shared, the logarithm of the
    current is linear in ln is_arr, xti_arr/nf_arr, eg_arr/nf_arr and 1/nf_arr, so one linear least
    squares gives all four. Returns the law as Clamp's keywords, and the rms error in B2.
    """
    if len(sweeps) < 3:
        raise FitError("the array's junction law needs three temperatures or more")
    temps, bases, currents = [], [], []
    for temp, (base, current) in sweeps.items():
        base, current = _vectors(base, current)
        used = (current >= low) & (current <= high)
        if used.sum() < 5:
            raise FitError(f"the array's junction has fewer than 5 points in its fitted range at {temp:g} C")
        temps.append(np.full(used.sum(), float(temp)))
        bases.append(base[used])
        currents.append(current[used])
    temps, bases, currents = np.concatenate(temps), np.concatenate(bases), np.concatenate(currents)
    voltage = thermal_voltage(temps)
    ratio = (temps + KELVIN) / (TNOM + KELVIN)
    matrix = np.column_stack([np.ones_like(temps), np.log(ratio), (ratio - 1) / voltage, bases / voltage])
    (log_is, xti_share, eg_share, inverse), *_ = np.linalg.lstsq(matrix, np.log(currents), rcond=None)
    if not inverse > 0:
        raise FitError("the array's current does not rise with its base voltage")
    nf_arr = 1 / inverse
    rms = float(np.sqrt(np.mean(((matrix @ [log_is, xti_share, eg_share, inverse] - np.log(currents))
                                 * nf_arr * voltage) ** 2)))
    law = dict(is_arr=float(np.exp(log_is)), nf_arr=float(nf_arr), eg_arr=float(eg_share * nf_arr),
               xti_arr=float(xti_share * nf_arr))
    return law, rms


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
    try:
        return figures.curve(x, y)
    except figures.MeasureError as error:
        raise FitError(str(error)) from error


def names():
    return [item.name for part in (Detector, Clamp, Leakage, Reverse) for item in fields(part)]
