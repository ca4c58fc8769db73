"""Figures of the clamp benches, measured from simulated curves."""

import numpy as np


class MeasureError(ValueError):
    pass


def curve(x, y):
    """Two equal, finite vectors of two points or more, as float arrays."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 2:
        raise MeasureError("a curve needs two equal vectors of two points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a curve holds a value that is not finite")
    return x, y


def waveform(time, value, name):
    """A transient that moves over its run, as float arrays.

    A let that sums device currents after a reset has dropped the save list takes their
    present values, one number, and ngspice writes it into the plot followed by zeros.
    Such a vector, or any other that holds one value from its second point on, fails.
    """
    time, value = curve(time, value)
    if np.all(value[1:] == value[1]):
        raise MeasureError(f"{name} holds one value from its second point on ({value[1]:.3g} over "
                           f"{len(value)} points), not a waveform")
    return time, value


def threshold(sweep, supply, current, level=1e-3):
    """Supply at which the current first reaches level as the sweep rises.

    The sweep may be stored in either order. We walk it upwards, because the clamp
    snaps back: past its trigger point the rail falls while the current grows, so the
    supply alone does not order the curve. Between the two points that bracket the
    level we interpolate the logarithm of the current, which is close to exponential
    there. Where the supply falls between those two points the clamp snapped within
    one step, and the supply just before the snap is the answer.
    """
    sweep, supply = curve(sweep, supply)
    _, current = curve(sweep, current)
    order = np.argsort(sweep, kind="stable")
    supply, current = supply[order], current[order]
    if current[0] >= level:
        raise MeasureError(f"current is already {current[0]:.3g} A at the sweep's start")
    above = np.nonzero(current >= level)[0]
    if len(above) == 0:
        raise MeasureError(f"current never reaches {level:g} A (largest {current.max():.3g} A)")
    upper = above[0]
    lower = upper - 1
    low, high = current[lower], current[upper]
    if supply[upper] < supply[lower]:
        return float(supply[lower])
    if low > 0:
        share = (np.log(level) - np.log(low)) / (np.log(high) - np.log(low))
    else:
        share = (level - low) / (high - low)
    return supply[lower] + share * (supply[upper] - supply[lower])


def window_mean(time, value, start, stop):
    """Time average of a transient between start and stop."""
    return window_integral(time, value, start, stop) / (stop - start)


def window_integral(time, value, start, stop):
    """Integral of a transient over time between start and stop, the charge of a current."""
    time, value = _window(time, value, start, stop)
    return np.trapezoid(value, time)


def window_max(time, value, start, stop):
    time, value = _window(time, value, start, stop)
    return value.max()


def window_min(time, value, start, stop):
    return -window_max(time, -np.asarray(value, dtype=float), start, stop)


def release_time(time, value, level, start=None):
    """Time from which a transient stays below level for the rest of the run.

    Interpolated at the last downward crossing. A transient that never reaches the level
    released at start (the run's first point by default), and one still above it at the
    run's end has no release within the run, which fails.
    """
    time, value = curve(time, value)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    begin = time[0] if start is None else start
    if value[-1] >= level:
        raise MeasureError(f"still at {value[-1]:.3g} at the run's end ({time[-1]:g} s), above {level:g}")
    above = np.nonzero(value >= level)[0]
    if len(above) == 0:
        return float(begin)
    last = above[-1]
    share = (value[last] - level) / (value[last] - value[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


def first_reach(time, value, level, start):
    """First time from start at which a transient reaches level, interpolated between points.

    A transient already at the level at start reaches it there, and one that never does fails.
    """
    time, value = curve(time, value)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    if start < time[0] or start > time[-1]:
        raise MeasureError(f"{start:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    later = time > start
    time, value = (np.concatenate(([start], time[later])),
                   np.concatenate(([np.interp(start, time, value)], value[later])))
    above = np.nonzero(value >= level)[0]
    if len(above) == 0:
        raise MeasureError(f"never reaches {level:.4g} from {start:g} s on (largest {value.max():.4g})")
    index = above[0]
    if index == 0:
        return float(start)
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def value_at(time, value, moment):
    time, value = curve(time, value)
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(moment, time, value))


def _window(time, value, start, stop):
    time, value = curve(time, value)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    if stop <= start:
        raise MeasureError("a window must end after it starts")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s passes the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], value[inside], [edges[1]])))


def tian_loop_gain(forward_v, back_v, forward_i, back_i):
    """True loop gain from the two runs of Tian's method.

    A series source sits between the forward side (the loop's input) and the back side
    (the loop's output), and a shunt current source feeds the back side's node. The
    voltage run gives both node voltages with the series source on. The current run
    gives the currents that flow from the break into each side with the shunt source on.
    Negative feedback gives a positive real loop gain at low frequency.
    """
    forward_v, back_v, forward_i, back_i = (np.asarray(part, dtype=complex)
                                            for part in (forward_v, back_v, forward_i, back_i))
    voltage_gain = -back_v / forward_v
    current_gain = back_i / forward_i
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def gate_oxide_max(time, gate, source, drain, start, stop):
    """Largest voltage across a MOS gate oxide between start and stop.

    The oxide is taken against both ends of the channel, because a gate that lags a
    fast rail stresses the source side while the drain follows the rail, and the
    other way round when the drain is pulled away.
    """
    time, gate = curve(time, gate)
    _, source = curve(time, source)
    _, drain = curve(time, drain)
    across = np.maximum(np.abs(gate - source), np.abs(gate - drain))
    return window_max(time, across, start, stop)


def snapback(sweep, rail, current, noise=0.01):
    """Snap point and holding minimum of a DC sweep through a source resistance.

    Returns the rail and current at the snap and the lowest rail past it. We walk the
    sweep upwards and take the snap as the first local maximum of the rail, which is the
    highest point before the rail first falls by more than noise. Smaller dips are
    solver noise on the trigger branch. The holding minimum is the lowest rail from the
    snap to the sweep's end, and it must lie before the end, or the sweep stopped while
    the rail was still falling.
    """
    sweep, rail = curve(sweep, rail)
    _, current = curve(sweep, current)
    order = np.argsort(sweep, kind="stable")
    rail, current = rail[order], current[order]

    peak = np.maximum.accumulate(rail)
    fallen = np.nonzero(rail < peak - noise)[0]
    if len(fallen) == 0:
        raise MeasureError(f"the rail never falls by {noise:g} V, so the sweep shows no snap "
                           f"(it ends at {rail[-1]:.4g} V)")
    snap = int(np.argmax(rail[: fallen[0]]))

    lowest = snap + int(np.argmin(rail[snap:]))
    if lowest == len(rail) - 1:
        raise MeasureError(f"the rail is still falling at the sweep's end ({rail[-1]:.4g} V), "
                           "so the holding minimum lies beyond it")
    return float(rail[snap]), float(current[snap]), float(rail[lowest])


def fired_minimum(sweep, rail, current, level=1e-3):
    """Lowest rail at which the clamp, once it carries level or more, sits along a DC sweep.

    We walk the sweep upwards from the first point at level. Where the clamp snaps back this is the
    holding branch's lowest point, and where it does not, the rail at which it fired. A minimum at
    the sweep's last point, with the rail still falling there, lies beyond the sweep, which fails.
    """
    sweep, rail = curve(sweep, rail)
    _, current = curve(sweep, current)
    order = np.argsort(sweep, kind="stable")
    rail, current = rail[order], current[order]
    fired = np.nonzero(current >= level)[0]
    if len(fired) == 0:
        raise MeasureError(f"current never reaches {level:g} A (largest {current.max():.3g} A)")
    lowest = fired[0] + int(np.argmin(rail[fired[0]:]))
    if lowest == len(rail) - 1 and rail[-1] < rail[-2]:
        raise MeasureError(f"the rail is still falling at the sweep's end ({rail[-1]:.4g} V), "
                           "so the lowest point lies beyond it")
    return float(rail[lowest])
