"""Figures of the fast-edge bench, a 5 ns pulse with 200 ps edges from 50 Ohm."""

import numpy as np

from . import figures, raw

# pulse: starts at 0, flat from 0.2 to 5 ns, falls by 5.2 ns; the run goes on to 8 ns
FALL = 5e-9
PULSE_END = 5.2e-9
RUN_END = 8e-9
SETTLED = (4e-9, 5e-9)
SNAPSHOTS = {"rail_1ns_v": 1e-9, "rail_2ns_v": 2e-9}

# Before the pulse both currents are zero, which already counts as half, so the edge-coupled
# time is searched from the point at which the line carries 1 % of its peak.
LINE_FLOOR = 0.01

# Q1 carries tens of microamperes through its junction capacitances before it conducts
TRIGGER_FLOOR = 0.5e-3


def _before_fall(time, *vectors):
    time = np.asarray(time, dtype=float)
    inside = time <= FALL
    return [time[inside]] + [np.asarray(vector, dtype=float)[inside] for vector in vectors]


def edge_coupled_time(time, line, clamp):
    """Time at which the clamp first carries half the line current, before the pulse falls."""
    time, line = figures.curve(time, line)
    _, clamp = figures.curve(time, clamp)
    time, line, clamp = _before_fall(time, line, clamp)
    start = time[np.argmax(line >= LINE_FLOOR * line.max())]
    return figures.first_reach(time, clamp - line / 2, 0, start)


def trigger_time(time, trigger):
    """Time at which Q1 first puts half of its settled current into the array's bases.

    The settled current is the mean over the pulse's last nanosecond, where Q1 holds the array on.
    """
    settled = figures.window_mean(time, trigger, *SETTLED)
    if settled < TRIGGER_FLOOR:
        raise figures.MeasureError(f"Q1 carries {1e3 * settled:.3g} mA at the pulse's end, so the "
                                   "trigger never conducts")
    return figures.first_reach(*_before_fall(time, trigger), settled / 2, 0)


def figures_of(time, rail, line, clamp, trigger, b2):
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or time[-1] * (1 + 1e-9) < RUN_END:
        raise figures.MeasureError(f"the run ends at {time[-1]:g} s, before its stop at {RUN_END:g} s")
    values = {"rail_peak_v": figures.window_max(time, rail, 0, PULSE_END)}
    values.update({name: figures.value_at(time, rail, moment) for name, moment in SNAPSHOTS.items()})
    values["half_current_ps"] = 1e12 * edge_coupled_time(time, line, clamp)
    values["trigger_ps"] = 1e12 * trigger_time(time, trigger)
    values["line_a"] = figures.window_mean(time, line, *SETTLED)
    # the falling edge pulls B2 below VSS through the array's collector-base coupling
    values["b2_min_v"] = figures.window_min(time, b2, 0, RUN_END)
    return values


def fast_edge(folder):
    plot = raw.last_plot(folder, "fast_edge.raw")
    return figures_of(plot["time"], plot["v(vdd)"], plot["iline"], plot["iclamp"], plot["itrigger"],
                      plot["v(xdut.xarray.b2)"])
