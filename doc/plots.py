#!/usr/bin/env python3
"""Draws the datasheet plots from the run folders of `signoff run signoff/katydid.toml`.

Writes doc/threshold.png and doc/discharge.png; both are generated and committed with this script.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from katydid import raw  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff", "katydid", "spec")
CORNERS = [("slow", "slow (ss, wcs)"), ("typical", "typical"), ("fast", "fast (ff, bcs)")]


def threshold_plot():
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for temperature, style in (("27", "-"), ("125", "--")):
        for corner, label in CORNERS:
            folder = os.path.join(RUNS, "threshold", f"{corner}_temp_{temperature}")
            if not os.path.isdir(folder):
                continue
            plot = raw.last_plot(folder, "threshold.raw")
            current = np.maximum(plot["iclamp"], 1e-12)
            axes.semilogy(plot["v(vdd)"], current, style, label=f"{label}, {temperature} C")
    axes.axhline(1e-3, color="grey", linewidth=0.8)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("clamp collector current (A)")
    axes.set_xlim(1.0, 3.0)
    axes.set_ylim(1e-10, 1)
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("DC sweep, array cells extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "threshold.png"), dpi=110)


def discharge_plot():
    figure, (rail_axes, current_axes) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True)
    for corner, label in CORNERS:
        folder = os.path.join(RUNS, "discharge", f"{corner}_ipulse_0.5_temp_27_vdd_1.32")
        plot = raw.last_plot(folder, "discharge.raw")
        time = plot["time"] * 1e9
        shown = time < 300
        rail_axes.plot(time[shown], plot["v(vdd)"][shown], label=label)
        current_axes.plot(time[shown], plot["iclamp"][shown], label=label)
    rail_axes.axhline(3.5, color="grey", linewidth=0.8)
    rail_axes.set_ylabel("VDD (V)")
    current_axes.set_ylabel("clamp collector current (A)")
    current_axes.set_xlabel("time (ns)")
    rail_axes.legend(fontsize=7)
    rail_axes.set_title("0.5 A, 100 ns from 50 Ohm, 27 C, array cells extracted", fontsize=9)
    for axes in (rail_axes, current_axes):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "discharge.png"), dpi=110)


if __name__ == "__main__":
    threshold_plot()
    discharge_plot()
