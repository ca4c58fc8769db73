#!/usr/bin/env python3
"""Synthetic raw files of the human-body model bench, written into a given folder."""

import os
import sys

import numpy as np

import make_cases
from make_cases import write_cut_text

NAMES = ["time", "v(vdd)", "v(level)", "i(inetwork)", "iclamp", "tjrise"]
KINDS = ["time", "voltage", "voltage", "current", "notype", "notype"]

# known answers, for a level of either sign
RAIL_PEAK_V = 3.125
CURRENT_PEAK_A = 0.611
TJ_RISE_K = 73.9
RELEASE_A = 0.4e-3
RECOVERY_A = 0.25e-6

# decoys
# each figure's runner-up, a ring of the other sign in the rail, and larger clamp and rail
# spikes just before the recovery window, which the figures must leave out
RUNNER_UP = 0.8
RING_V = 0.6
EARLY_SPIKE_A = 5e-6
HELD_SPIKE_V = 4.5


def hbm_curves(level, late_worst=False, stop=4e-6):
    """Columns of one run; late_worst puts each figure's largest bump after its runner-up."""
    time = np.linspace(0, stop, int(round(stop / 1e-9)) + 1)
    sign = np.sign(level)

    def bump(centre, width, height):
        return height * np.exp(-(((time - centre) / width) ** 2))

    def pair(first, second, width, height):
        worst, other = (second, first) if late_worst else (first, second)
        return bump(worst, width, height) + bump(other, width, RUNNER_UP * height)

    event = time < 2e-6 + 0.5e-9
    network = sign * (pair(20e-9, 60e-9, 10e-9, CURRENT_PEAK_A) + RELEASE_A * (time / 2e-6) ** 4) * event
    rail = sign * pair(20e-9, 60e-9, 10e-9, RAIL_PEAK_V) - sign * bump(300e-9, 20e-9, RING_V)
    rail = np.where(event, rail, 1.32) + bump(2.5e-6, 20e-9, HELD_SPIKE_V)
    clamp = (sign * 0.6 * event * np.exp(-time / 150e-9) + 2e-11
             + bump(2.8e-6, 20e-9, EARLY_SPIKE_A)
             - sign * pair(3.3e-6, 3.7e-6, 20e-9, RECOVERY_A))
    tjrise = pair(20e-9, 60e-9, 10e-9, TJ_RISE_K)
    return [time, rail, np.full_like(time, level), network, clamp, tjrise]


def write_run(folder, name, columns, binary=False):
    return make_cases.write_run(f"{folder}/{name}/hbm.raw", NAMES, KINDS, columns, binary)


def write_all(folder):
    for level in (1, -1, 4, -4):
        write_run(folder, f"hbm_{level}_early", hbm_curves(level))
        write_run(folder, f"hbm_{level}_late", hbm_curves(level, late_worst=True))
    write_run(folder, "hbm_-4_binary", hbm_curves(-4), binary=True)

    # a deck whose level and network disagree in sign
    columns = hbm_curves(-1)
    columns[2] = -columns[2]
    write_run(folder, "hbm_wrong_polarity", columns)

    # no level, or one that changes during the run
    columns = hbm_curves(1)
    columns[2] = np.zeros_like(columns[0])
    write_run(folder, "hbm_zero_level", columns)
    columns = hbm_curves(1)
    columns[2][-1] = 2
    write_run(folder, "hbm_changing_level", columns)

    # runs that stop inside the recovery window and at the turn-on edge
    write_run(folder, "hbm_short", hbm_curves(4, stop=3.5e-6))
    write_run(folder, "hbm_stopped", hbm_curves(4, stop=1.14e-9))

    # a file cut off in its data
    path = write_run(folder, "hbm_whole", hbm_curves(4))
    with open(path) as stream:
        text = stream.read()
    write_cut_text(f"{folder}/hbm_truncated/hbm.raw", text)


if __name__ == "__main__":
    os.makedirs(sys.argv[1], exist_ok=True)
    write_all(sys.argv[1])
