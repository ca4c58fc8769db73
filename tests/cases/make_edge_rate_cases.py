#!/usr/bin/env python3
"""Synthetic raw files of the edge-rate bench, written into a given folder."""

import sys

import numpy as np

import make_cases

NAMES = ["time", "v(vdd)", "v(xdut.drive)", "v(level)", "v(edge)", "iclamp"]
KINDS = ["time", "voltage", "voltage", "voltage", "voltage", "notype"]

PULSE_A = 0.5
POWERED_SETTLE = 3e-6
STOP = 2.5e-6

# known answers, unequal between the conditions so that a swapped file shows
CONDITIONS = {0: {"peak_v": 3.12, "fire_ns": 10.8, "recovery_ua": 0.04},
              1: {"peak_v": 4.14, "fire_ns": 5.5, "recovery_ua": 0.07}}

# decoys: a spike on the rail after the fall, while the hold supply steps up, and a current spike
# before the recovery window, both larger than what the windows hold
LATE_RAIL_V = 6.0
EARLY_CURRENT_A = 5e-3


def edge_curves(edge_ns, powered, late_worst=False, stop=STOP):
    """Columns of one condition; late_worst puts the larger recovery bump after its runner-up."""
    case = CONDITIONS[powered]
    edge = 1e-9 * edge_ns
    fall_end = 2 * edge + 100e-9
    peak_at = 0.6 * edge
    time = np.unique(np.concatenate((np.linspace(0, fall_end + 20e-9, 20001), np.linspace(0, stop, 5001), [peak_at])))

    def bump(centre, width, height):
        return height * np.exp(-(((time - centre) / width) ** 2))

    # the turn-on peak on the rise, then the clamp's level over the top
    rail = np.interp(time, [0, peak_at, edge, edge + 100e-9, fall_end, fall_end + 4e-9, stop],
                     [1.32 * powered, case["peak_v"], 2.9, 2.9, 1.32 * powered, 1.32, 1.32])
    rail += bump(fall_end + 50e-9, 1e-9, LATE_RAIL_V)
    fire = 1e-9 * case["fire_ns"]
    current = np.interp(time, [0, fire, 2 * fire, edge + 100e-9, fall_end], [0, PULSE_A / 2, PULSE_A, PULSE_A, 0],
                        right=0)
    current += bump(fall_end + 0.5e-6, 10e-9, EARLY_CURRENT_A)
    worst, other = (fall_end + 1.7e-6, fall_end + 1.4e-6) if late_worst else (fall_end + 1.4e-6, fall_end + 1.7e-6)
    current += bump(worst, 20e-9, 1e-6 * case["recovery_ua"]) + bump(other, 20e-9, 0.8e-6 * case["recovery_ua"])
    drive = rail - 0.02
    return [time, rail, drive, np.full_like(time, PULSE_A), np.full_like(time, edge_ns), current]


def powered_columns(columns):
    """A condition's columns behind the powered rail's settling."""
    settle = np.linspace(0, POWERED_SETTLE, 301)[:-1]
    resting = [settle, np.full_like(settle, 1.32), np.full_like(settle, 1.3), np.full_like(settle, columns[3][0]),
               np.full_like(settle, columns[4][0]), np.zeros_like(settle)]
    resting[0] = settle
    return [np.concatenate((settle, columns[0] + POWERED_SETTLE))] + [
        np.concatenate((before, after)) for before, after in zip(resting[1:], columns[1:])]


def write_run(folder, name, powered, columns, binary=False):
    if powered:
        columns = powered_columns(columns)
    return make_cases.write_run(f"{folder}/{name}/edge_rate_{powered}.raw", NAMES, KINDS, columns, binary)


def write_all(folder):
    for edge_ns in (10, 50):
        for order, late in (("early", False), ("late", True)):
            for powered in (0, 1):
                write_run(folder, f"edge_{edge_ns}_{order}", powered, edge_curves(edge_ns, powered, late),
                          binary=late)
    # the conditions at different edges, and the powered run cut short
    write_run(folder, "edge_mixed", 0, edge_curves(10, 0))
    write_run(folder, "edge_mixed", 1, edge_curves(50, 1))
    write_run(folder, "edge_short", 0, edge_curves(20, 0))
    write_run(folder, "edge_short", 1, edge_curves(20, 1, stop=1e-6))
    write_run(folder, "edge_one_condition", 0, edge_curves(20, 0))


if __name__ == "__main__":
    write_all(sys.argv[1])
