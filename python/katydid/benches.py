"""Figures of each bench, from the raw files that its deck writes into the run folder.

The windows below follow the stimuli of the decks in benches/.
"""

import os
import sys

import numpy as np

from . import devices, figures, loop, raw
from . import fast_edge as fast_edge_figures
from . import hbm as hbm_figures

# discharge pulse: 2 ns rise, 100 ns flat, held at 1.32 V afterwards
PULSE_END = 102e-9
RAIL_FROM = 10e-9
RECOVERY_FROM = PULSE_END + 1e-6
RECOVERY_TO = PULSE_END + 2e-6
SNAPSHOT = 90e-9

# powered condition: the rail settles on the supply for 3 us before the same pulse
POWERED_SETTLE = 3e-6
POWERED_FIGURES = ("rail_max_v", "rail_peak_v", "recovery_ic_ua", "tj_rise_k", "vce_max_v", "ie_max_ma",
                   "ie_finger_max_ma", "mp_gox_max_v", "fire_ns", "rail_at_fire_v", "drive_at_fire_v")

# power-up: 10 ns step, then a 0.1 ms ramp in a second run
STEP_FROM = 1e-6
STEP_TO = 10e-6
RAMP_TO = 0.2e-3
RELEASE_LEVEL = 1e-6

# holding: the clamp counts as fired from the threshold's 1 mA
FIRED_LEVEL = 1e-3

# leakage: 0.1 ms ramp, then the last 50 us of the hold are averaged
LEAKAGE_WINDOW = 50e-6


def threshold(folder):
    plot = raw.last_plot(folder, "threshold.raw")
    return {"vdd_1ma_v": figures.threshold(plot.scale, plot["v(vdd)"], plot["iclamp"], 1e-3)}


# split of the supply current, each averaged over the same window as the supply's
LEAKAGE_SPLIT = {"detector_na": "idetector", "trigger_na": "itrigger", "string_na": "istring",
                 "array_na": "iarray", "reverse_na": "ireverse"}


def leakage(folder):
    plot = raw.last_plot(folder, "leakage.raw")
    time = plot["time"]
    end = time[-1]

    def mean(vector):
        return 1e9 * figures.window_mean(time, plot[vector], end - LEAKAGE_WINDOW, end)

    values = {"supply_na": mean("isupply")}
    values.update({name: mean(vector) for name, vector in LEAKAGE_SPLIT.items()})
    # what the supply carries beyond the detector, the trigger, the array and the reverse diode:
    # what is left of the settling
    parts = ("detector_na", "trigger_na", "array_na", "reverse_na")
    values["rest_na"] = values["supply_na"] - sum(values[name] for name in parts)
    return values


def _discharge(plot, start):
    time = plot["time"] - start
    # device stress over the pulse alone, from its start at 0 to its end, so the turn-on overshoot counts
    stress = (0, PULSE_END)
    fire = figures.first_reach(time, plot["iclamp"], figures.value_at(time, plot["v(level)"], 0) / 2, 0)
    return {
        "fire_ns": 1e9 * fire,
        "rail_at_fire_v": figures.value_at(time, plot["v(vdd)"], fire),
        "drive_at_fire_v": figures.value_at(time, plot["v(xdut.drive)"], fire),
        "rail_max_v": figures.window_max(time, plot["v(vdd)"], RAIL_FROM, PULSE_END),
        "rail_peak_v": figures.window_max(time, plot["v(vdd)"], *stress),
        "recovery_ic_ua": 1e6 * figures.window_max(time, plot["iclamp"], RECOVERY_FROM, RECOVERY_TO),
        "tj_rise_k": figures.window_max(time, plot["tjrise"], 0, RECOVERY_TO),
        "gate_v": figures.value_at(time, plot["v(xdut.gate)"], SNAPSHOT),
        "drive_v": figures.value_at(time, plot["v(xdut.drive)"], SNAPSHOT),
        "vce_max_v": figures.window_max(time, plot["vcemax"], *stress),
        "ie_max_ma": 1e3 * figures.window_max(time, plot["iemax"], *stress),
        "ie_finger_max_ma": 1e3 * figures.window_max(time, plot["iefinger"], *stress),
        "mp_gox_max_v": figures.gate_oxide_max(time, plot["v(xdut.gate)"], plot["v(vdd)"],
                                               plot["v(xdut.drive)"], *stress),
    }


def discharge(folder):
    values = _discharge(raw.last_plot(folder, "discharge_0.raw"), 0)
    powered = _discharge(raw.last_plot(folder, "discharge_1.raw"), POWERED_SETTLE)
    for name in POWERED_FIGURES:
        values[f"powered_{name}"] = powered[name]
    return values


def negative(folder):
    plot = raw.last_plot(folder, "negative.raw")
    time, rail = plot["time"], plot["v(vdd)"]
    return {
        "rail_min_v": figures.window_min(time, rail, RAIL_FROM, PULSE_END),
        "rail_floor_v": figures.window_min(time, rail, 0, PULSE_END),
        "pulse_a": figures.value_at(time, plot["ipulse"], SNAPSHOT),
        # the array's emitter junctions in reverse, over the whole run
        "b2_min_v": figures.window_min(time, plot["v(xdut.xarray.b2)"], 0, time[-1]),
        "recovery_ic_ua": 1e6 * figures.window_max(time, np.abs(plot["iclamp"]), RECOVERY_FROM, RECOVERY_TO),
    }


def holding(folder):
    plot = raw.last_plot(folder, "holding.raw")
    sweep, rail, current = plot.scale, plot["v(vdd)"], plot["isupply"]
    values = {"hold_min_v": figures.fired_minimum(sweep, rail, current, FIRED_LEVEL)}
    # The driven trigger can hold the rail up to the sweep's end, most of all at 125 C, and the
    # clamp then has no snap to print. A dip below the fired level is the trigger's own turn-on.
    fired = current >= FIRED_LEVEL
    try:
        snap_v, snap_a, _ = figures.snapback(sweep[fired], rail[fired], current[fired])
    except figures.MeasureError:
        values["snaps"] = 0
    else:
        values.update({"snaps": 1, "snap_v": snap_v, "snap_ma": 1e3 * snap_a})
    return values


def powerup(folder):
    # step_wcs is the same step with the resistors at their worst-case sheet
    currents = {}
    for run in ("step", "step_wcs", "ramp"):
        name = f"powerup_{run}.raw"
        plot = raw.last_plot(folder, name)
        currents[run] = figures.waveform(plot["time"], plot["iclamp"], f"iclamp of {name}")

    values = {}
    for run in ("step", "step_wcs"):
        time, current = currents[run]
        values[f"{run}_ic_ua"] = 1e6 * figures.window_max(time, current, STEP_FROM, STEP_TO)
        values[f"{run}_release_ns"] = 1e9 * figures.release_time(time, current, RELEASE_LEVEL, 0)
        values[f"{run}_peak_ma"] = 1e3 * figures.window_max(time, current, 0, STEP_FROM)
    values["ramp_ic_ua"] = 1e6 * figures.window_max(*currents["ramp"], 0, RAMP_TO)
    return values


# glitch: each condition's supply moves at 0.1 us and its window ends 2 us later
GLITCH_START = 0.1e-6
GLITCH_SETTLED = GLITCH_START + 1e-6
GLITCH_END = GLITCH_START + 2e-6
# the rail's level before the step, at its peak and at the window's end, and the edge
GLITCH_CONDITIONS = {"step_1ns": (1.08, 1.32, 1.32, 1e-9), "step_10ns": (1.08, 1.32, 1.32, 10e-9),
                     "overshoot": (1.32, 1.5, 1.32, 1e-9)}
GLITCH_RAIL_TOLERANCE = 0.01


def _glitch(plot, before, peak, after, edge):
    time, rail, current = plot["time"], plot["v(vdd)"], plot["iclamp"]

    # A deck that applied the wrong condition would still give small currents, so the rail
    # must sit at the condition's levels and rise over about its edge.
    measured = (figures.value_at(time, rail, GLITCH_START),
                figures.window_max(time, rail, GLITCH_START, GLITCH_SETTLED),
                figures.value_at(time, rail, GLITCH_END))
    for label, value, level in zip(("before the step", "at the peak", "at the end"), measured, (before, peak, after)):
        if abs(value - level) > GLITCH_RAIL_TOLERANCE:
            raise figures.MeasureError(f"the rail is at {value:.4g} V {label}, not at {level:g} V")
    low, high = (figures.first_reach(time, rail, before + share * (peak - before), GLITCH_START)
                 for share in (0.1, 0.9))
    rise = high - low
    # a linear edge rises from 10 to 90 % in 0.8 of its length, and the source's 0.2 ns adds a little
    if not 0.5 * edge <= rise <= 1.2 * edge:
        raise figures.MeasureError(f"the rail rises from 10 to 90 % in {1e9 * rise:.3g} ns, "
                                   f"not over an edge of {1e9 * edge:g} ns")

    base = plot["v(xdut.xarray.b2)"]
    return {
        "ic_ua": 1e6 * figures.window_max(time, current, GLITCH_SETTLED, GLITCH_END),
        "charge_pc": 1e12 * figures.window_integral(time, current, GLITCH_START, GLITCH_SETTLED),
        "b2_rise_mv": 1e3 * (figures.window_max(time, base, GLITCH_START, GLITCH_SETTLED)
                             - figures.value_at(time, base, GLITCH_START)),
        "rise_ns": 1e9 * rise,
    }


def glitch(folder):
    values = {}
    for condition, levels in GLITCH_CONDITIONS.items():
        measured = _glitch(raw.last_plot(folder, f"glitch_{condition}.raw"), *levels)
        values.update({f"{condition}_{name}": value for name, value in measured.items()})
    return values


# edge rates: the discharge pulse with its rise and fall set by the deck's edge, in ns
EDGE_TOP = 100e-9


def _edge_rate(plot, start):
    time = plot["time"] - start
    edge_ns = figures.value_at(time, plot["v(edge)"], 0)
    if not edge_ns > 0:
        raise figures.MeasureError(f"the deck's edge is {edge_ns:g} ns")
    edge = 1e-9 * edge_ns
    fall_end = 2 * edge + EDGE_TOP
    level = figures.value_at(time, plot["v(level)"], 0)
    return {
        "edge_ns": edge_ns,
        "rail_peak_v": figures.window_max(time, plot["v(vdd)"], 0, fall_end),
        "fire_ns": 1e9 * figures.first_reach(time, plot["iclamp"], level / 2, 0),
        "recovery_ic_ua": 1e6 * figures.window_max(time, plot["iclamp"], fall_end + 1e-6, fall_end + 2e-6),
    }


def edge_rate(folder):
    values = _edge_rate(raw.last_plot(folder, "edge_rate_0.raw"), 0)
    powered = _edge_rate(raw.last_plot(folder, "edge_rate_1.raw"), POWERED_SETTLE)
    if abs(powered["edge_ns"] - values["edge_ns"]) > 1e-6:
        raise figures.MeasureError(f"the conditions ran with edges of {values['edge_ns']:g} and {powered['edge_ns']:g} ns")
    values.update({f"powered_{name}": value for name, value in powered.items() if name != "edge_ns"})
    return values


def stability(folder):
    points = loop.read_scan(raw.read(os.path.join(folder, "stability.raw")))
    values = loop.scan_figures(points)
    # the deck writes held transients only where it found a point to hold
    path = os.path.join(folder, "stability_hold.raw")
    holds = raw.read(path) if os.path.exists(path) else []
    values.update(loop.held_figures(points, holds))
    return values


def hold(folder):
    plot = raw.last_plot(folder, "hold.raw")
    return {"swing_v": loop.hold_swing(plot["time"], plot["v(vdd)"])}


BENCHES = {"threshold": threshold, "leakage": leakage, "discharge": discharge,
           "powerup": powerup, "negative": negative, "stability": stability, "hold": hold,
           "holding": holding, "hbm": hbm_figures.hbm,
           "fast_edge": fast_edge_figures.fast_edge, "glitch": glitch, "edge_rate": edge_rate}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    # the deck as run, whose device lists must name every unit of the array that it simulated; a
    # signoff run always leaves it, a folder given by hand may hold only raw files
    deck = os.path.join(folder, "run.sp")
    try:
        if len(argv) == 2 or os.path.exists(deck):
            devices.check_deck(deck)
        values = BENCHES[argv[1]](folder)
    except (OSError, raw.RawError, figures.MeasureError, devices.DeviceListError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
