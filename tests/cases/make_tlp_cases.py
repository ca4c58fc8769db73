#!/usr/bin/env python3
"""Synthetic raw files of the TLP bench, written into a given folder."""

import os
import sys

import numpy as np

from make_cases import write_ascii, write_binary, write_text

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                "python"))
from katydid import tlp  # noqa: E402

NAMES = ["time", "v(vdd)", "v(pulse)", "i(iline)", "iclamp", "tjrise"]
KINDS = ["time", "voltage", "voltage", "current", "notype", "notype"]

# the curve: 100 mV an e-fold from 1.5 V at 0.1 mA, then straight at 1.4 Ohm from 0.4 A
RAIL_LOW_V = 1.5
LOG_SLOPE_V = 0.1
KNEE_A = 0.4
ON_OHMS = 1.4

# the hottest device rises with the square of the current, 100 K at exactly 0.8 A
RISE_AT_A = 0.8

# clamp current 1 us after the pulse, 0.3 uA at one level and 0.1 nA at the others
RELEASE_A = 0.3e-6
RELEASE_LEVEL = 7
RELEASE_OTHERS_A = 1e-10

# The measured currents miss their targets by up to 3 %, as the deck's chords do. The rail and
# the current drift through the window, whose mean is still the point.
MISS = 0.03
DRIFT = 0.02


def rail_of(current):
    current = np.asarray(current, dtype=float)
    logarithmic = RAIL_LOW_V + LOG_SLOPE_V * np.log(np.minimum(current, KNEE_A) / 1e-4)
    return logarithmic + ON_OHMS * np.maximum(current - KNEE_A, 0)


def rise_of(current):
    return 100 * (np.asarray(current, dtype=float) / RISE_AT_A) ** 2


def currents():
    """Measured currents of the ladder, in the deck's order."""
    return [target * (1 + MISS * np.sin(index)) for index, target in enumerate(tlp.targets())]


def level_columns(current, release, stop=tlp.RUN_END):
    time = np.unique(np.concatenate((np.linspace(0, 110e-9, 1101), np.linspace(110e-9, tlp.RUN_END, 1093))))
    time = time[time <= stop * (1 + 1e-12)]
    on = np.clip(time / 2e-9, 0, 1) - np.clip((time - tlp.PULSE_END) / 2e-9, 0, 1)
    after = time >= tlp.PULSE_END + 2e-9
    centre = np.mean(tlp.WINDOW)
    slope = (time - centre) / (tlp.WINDOW[1] - tlp.WINDOW[0])

    rail_v = float(rail_of(current))
    pulse = (rail_v + tlp.SOURCE_OHMS * current) * on
    rail = rail_v * (1 + DRIFT * slope) * on + 1.32 * after
    line = current * (1 + DRIFT * slope) * on - 1.32 / tlp.SOURCE_OHMS * after
    clamp = 0.99 * current * on + release * np.exp(-(time - tlp.RELEASE_FROM) / 300e-9) * after
    heating = (1 - np.exp(-np.minimum(time, tlp.PULSE_END) / 30e-9)) / (1 - np.exp(-tlp.PULSE_END / 30e-9))
    cooling = np.exp(-np.maximum(time - tlp.PULSE_END, 0) / 200e-9)
    rise = float(rise_of(current)) * heating * cooling
    return [time, rail, pulse, line, clamp, rise]


def ladder_columns():
    releases = [RELEASE_A if index == RELEASE_LEVEL else RELEASE_OTHERS_A for index in range(len(tlp.targets()))]
    return [level_columns(current, release) for current, release in zip(currents(), releases)]


def write_ladder(path, levels, binary=True):
    """Every level as one plot of a single raw file, as the deck's appended writes leave it."""
    parts = []
    for index, columns in enumerate(levels):
        part = f"{path}.{index}"
        if binary:
            write_binary(part, "Transient Analysis", NAMES, KINDS, columns)
        else:
            write_ascii(part, "Transient Analysis", NAMES, KINDS, columns)
        parts.append(part)
    with open(path, "wb") as stream:
        for part in parts:
            with open(part, "rb") as piece:
                stream.write(piece.read())
            os.remove(part)
    return path


def write_all(folder):
    levels = ladder_columns()
    write_ladder(f"{folder}/tlp_falling/tlp.raw", levels)
    write_ladder(f"{folder}/tlp_rising/tlp.raw", levels[::-1])
    write_ladder(f"{folder}/tlp_ascii/tlp.raw", levels, binary=False)

    # the 2 A level stopped inside its pulse, and another before its release window ended
    stopped = list(levels)
    stopped[0] = level_columns(currents()[0], RELEASE_OTHERS_A, stop=40e-9)
    write_ladder(f"{folder}/tlp_stopped/tlp.raw", stopped)
    short = list(levels)
    short[5] = level_columns(currents()[5], RELEASE_OTHERS_A, stop=tlp.RELEASE_FROM + 50e-9)
    write_ladder(f"{folder}/tlp_short/tlp.raw", short)

    # a level that is missing, and one written twice
    write_ladder(f"{folder}/tlp_missing_level/tlp.raw", levels[:9] + levels[10:])
    write_ladder(f"{folder}/tlp_repeated/tlp.raw", levels[:10] + [levels[9]] + levels[11:])

    # a file cut off in its data, and a run folder without a raw file
    path = write_ladder(f"{folder}/tlp_whole/tlp.raw", levels)
    with open(path, "rb") as stream:
        data = stream.read()
    os.makedirs(f"{folder}/tlp_truncated", exist_ok=True)
    with open(f"{folder}/tlp_truncated/tlp.raw", "wb") as stream:
        stream.write(data[: len(data) * 2 // 3 + 1000])
    write_text(f"{folder}/tlp_no_raw/tlp.log", "simulation interrupted\n")


if __name__ == "__main__":
    os.makedirs(sys.argv[1], exist_ok=True)
    write_all(sys.argv[1])
