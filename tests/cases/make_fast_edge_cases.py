#!/usr/bin/env python3
"""Synthetic raw files of the fast-edge bench, written into a given folder."""

import os
import sys

import numpy as np

import make_cases
from make_cases import write_cut_binary, write_cut_text

NAMES = ["time", "v(vdd)", "iline", "iclamp", "itrigger", "v(xdut.xarray.b2)"]
KINDS = ["time", "voltage", "notype", "notype", "notype", "voltage"]

# known answers
RAIL_PEAK_V = 3.9
RAIL_1NS_V = 3.8
RAIL_2NS_V = 3.65
HALF_CURRENT_PS = 35.0
TRIGGER_PS = 1500.0
TRIGGER_SETTLED_A = 3.6e-3
# B2 dips a little on the rising edge and most on the falling one
B2_MIN_V = -0.42

# decoys
# a clamp blip before the line carries 1 % of its peak, a late dip of the clamp under half the
# line, a trigger bump below half its settled current, the trigger's overshoot, which would move
# a half-of-peak reading to 1.7 ns, and a rail spike after the pulse
CLAMP_BLIP_A = 8e-3
TRIGGER_BUMP_A = 0.2e-3
TRIGGER_OVERSHOOT_A = 6e-3
RAIL_SPIKE_V = 5.0


def fast_edge_curves(level=1.0, stop=8e-9, trigger=True):
    """Columns of one run: 1 ps steps through the first nanosecond, 10 ps after."""
    time = np.unique(np.concatenate((np.arange(0, 1000) * 1e-12, np.arange(100, 801) * 1e-11)))
    time = time[time <= stop * (1 + 1e-9)]
    ns = 1e-9

    def knots(*points):
        moments, values = zip(*points)
        return np.interp(time, [moment * ns for moment in moments], values)

    rail = knots((0, 0), (0.2, RAIL_PEAK_V), (1, RAIL_1NS_V), (2, RAIL_2NS_V), (5, 3.6), (5.2, 0),
                 (5.9, 0), (6, RAIL_SPIKE_V), (6.1, 0), (8, 0))
    line = level * knots((0, 0), (0.2, 1), (5, 1), (5.2, 0), (8, 0))

    # the clamp's share of the line rises from 0 at 20 ps to all of it at 50 ps
    share = np.clip((time - 20e-12) / 30e-12, 0, 1) - 0.6 * knots((0, 0), (3, 0), (3.1, 1), (3.2, 0), (8, 0))
    clamp = line * share
    clamp[time <= 1e-12] = CLAMP_BLIP_A

    if trigger:
        current = knots((0, 20e-6), (0.1, TRIGGER_BUMP_A), (0.2, 20e-6), (1, 20e-6), (1.2, 0),
                        (1.8, TRIGGER_SETTLED_A), (2.5, TRIGGER_OVERSHOOT_A), (3, TRIGGER_SETTLED_A),
                        (5, TRIGGER_SETTLED_A), (5.2, 0), (8, 0))
    else:
        current = knots((0, 20e-6), (0.1, TRIGGER_BUMP_A), (0.2, 20e-6), (8, 20e-6))
    b2 = knots((0, 0), (0.1, -0.05), (0.2, 0.8), (5, 0.8), (5.2, B2_MIN_V), (5.6, 0), (8, 0))
    return [time, rail, line, clamp, current, b2]


def write_run(folder, name, columns, binary=False):
    return make_cases.write_run(f"{folder}/{name}/fast_edge.raw", NAMES, KINDS, columns, binary)


def write_all(folder):
    for level in (1, 2):
        write_run(folder, f"fast_edge_{level}", fast_edge_curves(level))
    write_run(folder, "fast_edge_binary", fast_edge_curves(2), binary=True)

    # runs that stop in the edge and just before the end
    write_run(folder, "fast_edge_stopped", fast_edge_curves(stop=0.14e-9))
    write_run(folder, "fast_edge_short", fast_edge_curves(stop=7.9e-9))

    # a trigger that never conducts, and a clamp that never carries half the line
    write_run(folder, "fast_edge_no_trigger", fast_edge_curves(trigger=False))
    columns = fast_edge_curves()
    columns[3] = 0.4 * columns[2]
    write_run(folder, "fast_edge_no_clamp", columns)

    # files cut off in their data
    path = write_run(folder, "fast_edge_whole", fast_edge_curves())
    with open(path) as stream:
        text = stream.read()
    write_cut_text(f"{folder}/fast_edge_truncated/fast_edge.raw", text)
    write_cut_binary(f"{folder}/fast_edge_binary/fast_edge.raw", f"{folder}/fast_edge_binary_truncated/fast_edge.raw")


if __name__ == "__main__":
    os.makedirs(sys.argv[1], exist_ok=True)
    write_all(sys.argv[1])
