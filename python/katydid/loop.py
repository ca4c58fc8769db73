"""Loop gain of the clamp over a scan of operating points, from the stability bench's raw file."""

import numpy as np

from .figures import MeasureError, tian_loop_gain, window_max

# held source: 100 ns ramp, then the swing is taken over the last 200 ns of the hold, in pieces
# of 20 ns, which hold whole cycles of any oscillation above 50 MHz but only a few millivolts
# of the rail's slow drift while GATE settles
HOLD_FROM = 200e-9
HOLD_TO = 400e-9
HOLD_PIECE = 20e-9

# the scan's source resistance, from which each point's source level follows
SOURCE_OHMS = 50.0
# a held transient must run at its point's source level to within this
LEVEL_TOLERANCE = 1e-3

# plots written for each operating point, in this order
POINT_PLOTS = ("operating point", "base voltage run", "base current run", "b2 voltage run", "b2 current run")


class Point:
    """One operating point of the scan with the loop gains at BASE and B2."""

    def __init__(self, rail_v, current_a, frequency, base_gain, b2_gain):
        self.rail_v = rail_v
        self.current_a = current_a
        self.frequency = frequency
        self.base_gain = base_gain
        self.b2_gain = b2_gain


def crossing_margin(frequency, loop_gain):
    """(frequency, phase margin in degrees) at the first fall of the loop gain through unity, or None
    where the magnitude stays below unity over the sweep.

    The phase is unwrapped from the sweep's first point, taken between -180 and 180 degrees, so a
    loop that starts as negative feedback (phase near 0) and has turned past -180 degrees at the
    crossing gives a negative margin.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise MeasureError("loop gain and frequency differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not increase")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain holds a value that is not finite")
    magnitude = np.abs(loop_gain)
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falls) == 0:
        return None
    lower = falls[0]
    upper = lower + 1
    phase = np.unwrap(np.angle(loop_gain))
    share = np.log(magnitude[lower]) / (np.log(magnitude[lower]) - np.log(magnitude[upper]))
    crossing = phase[lower] + share * (phase[upper] - phase[lower])
    at = np.exp(np.log(frequency[lower]) + share * (np.log(frequency[upper]) - np.log(frequency[lower])))
    return float(at), float(180 + np.degrees(crossing))


def positive_feedback_above_unity(loop_gain):
    """True where the loop gain at the sweep's lowest frequency is real, negative and beyond -1."""
    low = complex(loop_gain[0])
    return low.real < -1 and abs(low.imag) < abs(low.real)


def read_scan(plots):
    """Points of the scan from the bench's plots, five to a point."""
    if len(plots) == 0 or len(plots) % len(POINT_PLOTS):
        raise MeasureError(f"the scan wrote {len(plots)} plots, not a whole number of points"
                           f" of {len(POINT_PLOTS)}")
    points = []
    for first in range(0, len(plots), len(POINT_PLOTS)):
        operating, base_v, base_i, b2_v, b2_i = plots[first:first + len(POINT_PLOTS)]
        frequency = base_v["frequency"].real
        for run in (base_i, b2_v, b2_i):
            if len(run["frequency"]) != len(frequency) or not np.allclose(run["frequency"].real, frequency):
                raise MeasureError("the runs of one point have different sweeps")
        base = tian_loop_gain(base_v["v(fwd)"], base_v["v(back)"], base_i["ifwd"], base_i["iback"])
        b2 = tian_loop_gain(b2_v["v(b2fwd)"], b2_v["v(b2back)"], b2_i["ifwd"], b2_i["iback"])
        points.append(Point(float(operating["v(vdd)"][0].real), float(operating["isrc"][0].real),
                            frequency, base, b2))
    return points


def scan_figures(points):
    """Figures of the whole scan.

    phase_margin_deg is the smallest margin at BASE over the points where that loop gain falls
    through unity, and b2_margin_deg the same at B2. A scan in which the BASE loop never crosses
    is an error.

    A point whose return ratio is real, negative and beyond -1 at low frequency is counted in
    base_positive_points or b2_positive_points and left out of that loop's margin. Near the snap,
    and at B2 wherever the rail still reaches Q1's collector through MP and BASE, the circuit
    opened at the break has a pole in the right half plane, and the return ratio changes sign
    through infinity at low frequency. A negative value there is not feedback that the closed
    clamp has, and no margin can be read from it; the held-source transients show whether the
    clamp is steady at those source levels.
    """
    if not points:
        raise MeasureError("the scan holds no point")
    figures = {"scan_points": len(points),
               "loop_gain_peak_db": 20 * np.log10(max(np.abs(p.base_gain).max() for p in points))}
    for name, gain_of in (("base", lambda p: p.base_gain), ("b2", lambda p: p.b2_gain)):
        flipped = [p for p in points if positive_feedback_above_unity(gain_of(p))]
        crossings = [(crossing_margin(p.frequency, gain_of(p)), p) for p in points if p not in flipped]
        crossings = [(found, p) for found, p in crossings if found is not None]
        figures[f"{name}_positive_points"] = len(flipped)
        figures[f"{name}_crossings"] = len(crossings)
        if not crossings:
            continue
        (frequency, margin), worst = min(crossings, key=lambda item: item[0][1])
        prefix = "" if name == "base" else "b2_"
        figures.update({("phase_margin_deg" if name == "base" else "b2_margin_deg"): margin,
                        f"{prefix}worst_rail_v": worst.rail_v, f"{prefix}worst_ma": 1e3 * worst.current_a,
                        f"{prefix}worst_crossing_mhz": frequency / 1e6})
    if "phase_margin_deg" not in figures:
        raise MeasureError("the BASE loop gain never crosses unity over the scan")
    return figures


def hold_swing(time, rail):
    """Largest peak-to-peak swing of the rail within any HOLD_PIECE of the hold's end."""
    rail = np.asarray(rail, dtype=float)
    swing = 0.0
    for start in np.arange(HOLD_FROM, HOLD_TO - HOLD_PIECE / 2, HOLD_PIECE / 2):
        stop = start + HOLD_PIECE
        swing = max(swing, window_max(time, rail, start, stop) + window_max(time, -rail, start, stop))
    return swing


def held_points(points):
    """Points whose BASE or B2 return ratio shows positive feedback, where the bench holds the source."""
    return [point for point in points
            if positive_feedback_above_unity(point.base_gain) or positive_feedback_above_unity(point.b2_gain)]


def held_figures(points, holds):
    """Swing of the held-source transients that the bench ran at the points left out of a margin.

    holds are the transients' plots in the scan's order, one for each such point; a missing, extra
    or misplaced transient is an error. Where no point is left out there is nothing to hold, and
    the swing is zero.
    """
    expected = held_points(points)
    if len(holds) != len(expected):
        raise MeasureError(f"the scan left out {len(expected)} points but held the source at {len(holds)}")
    swing = 0.0
    for point, plot in zip(expected, holds):
        level = point.rail_v + SOURCE_OHMS * point.current_a
        held = float(plot["v(src)"][-1].real)
        if abs(held - level) > LEVEL_TOLERANCE:
            raise MeasureError(f"a held transient ran at {held:.4g} V of source, the point it holds at {level:.4g} V")
        swing = max(swing, hold_swing(plot["time"].real, plot["v(vdd)"].real))
    return {"held_points": len(expected), "held_swing_v": swing}
