#!/usr/bin/env python3
"""Synthetic raw files of the supply-glitch bench, written into a given folder."""

import os
import sys

import numpy as np

import make_cases
from make_cases import write_cut_text

NAMES = ["time", "v(vdd)", "v(xdut.gate)", "v(xdut.xarray.b2)", "iclamp"]
KINDS = ["time", "voltage", "voltage", "voltage", "notype"]

START = 0.1e-6
STOP = 2.1e-6
STANDBY_A = 2e-11

# known answers, unequal between the conditions so that a swapped file shows
# charge: a triangle of current over the edge, exact under the trapezoidal rule, plus the standby
# current over the microsecond from the step's start
CONDITIONS = {
    "step_1ns": {"before": 1.08, "peak": 1.32, "after": 1.32, "edge": 1e-9,
                 "charge_pc": 0.48, "ic_ua": 0.30, "b2_rise_mv": 160.0},
    "step_10ns": {"before": 1.08, "peak": 1.32, "after": 1.32, "edge": 10e-9,
                  "charge_pc": 0.21, "ic_ua": 0.12, "b2_rise_mv": 87.0},
    "overshoot": {"before": 1.32, "peak": 1.5, "after": 1.32, "edge": 1e-9,
                  "charge_pc": 0.066, "ic_ua": 0.75, "b2_rise_mv": 120.0},
}

# decoys
# current before the step and a spike on the edge, larger than any recovery current; the late
# bumps' runner-up and their own charge after the first microsecond
EARLY_A = 5e-6
EDGE_SPIKE_A = 20e-6
RUNNER_UP = 0.8


def rise_ns(edge):
    """10 to 90 % time of the synthetic rail, a linear edge."""
    return 0.8 * 1e9 * edge


def glitch_curves(condition, late_worst=False, stop=STOP):
    """Columns of one condition; late_worst puts the larger recovery bump after its runner-up."""
    case = CONDITIONS[condition]
    before, peak, after, edge = case["before"], case["peak"], case["after"], case["edge"]
    coarse = np.linspace(0, stop, int(round(stop / 1e-9)) + 1)
    fine = np.linspace(START - 5e-9, START + 120e-9, 12501)
    time = np.concatenate((coarse[coarse < fine[0]], fine, coarse[coarse > fine[-1]]))

    def bump(centre, width, height):
        return height * np.exp(-(((time - centre) / width) ** 2))

    # the overshoot falls back after 100 ns at its peak, a step stays
    rail = np.interp(time, [0, START, START + edge, START + edge + 100e-9, START + 2 * edge + 100e-9],
                     [before, before, peak, peak, after])

    # the triangle spans the edge exactly, on grid points, and carries what the standby current leaves
    triangle = 2 * (1e-12 * case["charge_pc"] - STANDBY_A * 1e-6) / edge
    current = STANDBY_A + np.interp(time, [START, START + edge / 2, START + edge], [0, triangle, 0],
                                    left=0, right=0)
    current += bump(START / 2, 10e-9, EARLY_A)
    worst, other = (1.7e-6, 1.4e-6) if late_worst else (1.4e-6, 1.7e-6)
    current += bump(worst, 20e-9, 1e-6 * case["ic_ua"]) + bump(other, 20e-9, RUNNER_UP * 1e-6 * case["ic_ua"])
    # the edge spike is a pair of equal and opposite bumps, so it adds no charge
    current += bump(START + 30e-9, 1e-9, EDGE_SPIKE_A) - bump(START + 60e-9, 1e-9, EDGE_SPIKE_A)

    base = 0.05 + np.interp(time, [START, START + edge, START + 3 * edge],
                            [0, 1e-3 * case["b2_rise_mv"], 0], left=0, right=0)
    gate = rail - 0.001
    return [time, rail, gate, base, current]


def write_run(folder, name, condition, columns, binary=False):
    return make_cases.write_run(f"{folder}/{name}/glitch_{condition}.raw", NAMES, KINDS, columns, binary)


def write_set(folder, name, late_worst=False, binary=False, replace=None):
    """One run folder with a raw file for each condition; replace maps a condition to its own columns."""
    paths = {}
    for condition in CONDITIONS:
        columns = (replace or {}).get(condition) or glitch_curves(condition, late_worst)
        paths[condition] = write_run(folder, name, condition, columns, binary)
    return paths


def write_all(folder):
    write_set(folder, "glitch_early")
    write_set(folder, "glitch_late", late_worst=True)
    write_set(folder, "glitch_binary", binary=True)

    # the 1 and 10 ns decks' files swapped
    write_set(folder, "glitch_swapped_edges", replace={"step_1ns": glitch_curves("step_10ns"),
                                                      "step_10ns": glitch_curves("step_1ns")})

    # an overshoot that started from 1.08 V, as a step would
    write_set(folder, "glitch_overshoot_from_step", replace={"overshoot": glitch_curves("step_1ns")})

    # a rail that never reaches its peak
    columns = glitch_curves("step_10ns")
    columns[1] = np.minimum(columns[1], 1.25)
    write_set(folder, "glitch_low_rail", replace={"step_10ns": columns})

    # a run that stops inside the recovery window
    write_set(folder, "glitch_short", replace={"step_1ns": glitch_curves("step_1ns", stop=1.6e-6)})

    # the overshoot's file missing
    paths = write_set(folder, "glitch_missing")
    os.remove(paths["overshoot"])

    # the 10 ns step's file cut off in its data
    paths = write_set(folder, "glitch_truncated")
    with open(paths["step_10ns"]) as stream:
        text = stream.read()
    write_cut_text(paths["step_10ns"], text)


if __name__ == "__main__":
    os.makedirs(sys.argv[1], exist_ok=True)
    write_all(sys.argv[1])
