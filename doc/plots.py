#!/usr/bin/env python3
"""Draws the datasheet plots from the run folders of the last `signoff run signoff/katydid.toml`,
`make leakage-temp` and `make records`.

Writes doc/iv.png, doc/model_temp.png (from `make records`), doc/discharge.png, doc/loop.png,
doc/leakage.png, doc/tlp.png and doc/edge_rate.png, which are generated and committed beside this
script. Names on the command line (iv, model_temp, discharge, loop, leakage, tlp, edge_rate) draw only
those plots.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from katydid import benches, loop, raw, sweeps, tlp  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff", "katydid", "spec")
RECORDS = os.path.join(ROOT, "build", "records")
CORNERS = [("slow", "slow (ss, wcs)"), ("typical", "typical"), ("fast", "fast (ff, bcs)")]
VIEW = "extracted leaves, metal from drawn widths"

# same list as LEAKAGE_TEMPS in the Makefile
LEAKAGE_TEMPERATURES = (-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125)


def run_folder(*parts):
    folder = os.path.join(*parts)
    if not os.path.isdir(folder):
        raise FileNotFoundError(f"run folder {os.path.relpath(folder, ROOT)} is missing")
    return folder


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", name), dpi=110)
    plt.close(figure)


def iv_plot():
    figure, (trigger_axes, holding_axes) = plt.subplots(1, 2, figsize=(6.4, 3.6))
    colours = dict(zip([corner for corner, _ in CORNERS], ["C0", "C1", "C2"]))
    for corner, label in CORNERS:
        folder = run_folder(RUNS, "model", corner)
        # the bench sweeps both at -40, 27 and 125 C; the plot shows the corner's own temperature
        for name, style, source in (("iv.raw", "-", "transistors"), ("model_iv.raw", "--", "model")):
            plots = sweeps.iv_at_run_temperature(folder, name)
            rail = np.concatenate([plot["v(vdd)"] for plot in plots])
            current = np.concatenate([plot["isupply"] for plot in plots])
            shown = f"{label}, {source}"
            trigger_axes.semilogy(rail, np.maximum(current, 1e-12), style, color=colours[corner], linewidth=1,
                                  label=shown)
            holding_axes.plot(rail, current, style, color=colours[corner], linewidth=1)
    trigger_axes.set_xlim(1.0, 3.2)
    trigger_axes.set_ylim(1e-10, 1.5)
    trigger_axes.set_ylabel("supply current (A)")
    holding_axes.set_xlim(1.6, 4.0)
    holding_axes.set_ylim(0, 1.05)
    holding_axes.axvline(3.5, color="grey", linewidth=0.8)
    for axes in (trigger_axes, holding_axes):
        axes.set_xlabel("VDD (V)")
        axes.grid(True, which="major", alpha=0.3)
    trigger_axes.legend(fontsize=6, loc="lower right")
    figure.suptitle("DC through 50 Ohm at each corner's temperature (-40, 27, 125 C), model bench of the\n"
                    "sign-off run: " + VIEW + ", and the fitted model", fontsize=7)
    save(figure, "iv.png")


def model_rows():
    path = os.path.join(RECORDS, "model_temp.csv")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"record {os.path.relpath(path, ROOT)} is missing (make records)")
    with open(path) as stream:
        return [line.split(",") for line in stream.read().split()[1:]]


def model_temp_plot():
    rows = model_rows()
    figure, (threshold_axes, rail_axes) = plt.subplots(1, 2, figsize=(7.6, 3.6))
    for (corner, label), colour in zip(CORNERS, ["C0", "C1", "C2"]):
        mine = [row for row in rows if row[0] == corner]
        temps = [float(row[1]) for row in mine]
        for axes, model_column, measured_column in ((threshold_axes, 2, 3), (rail_axes, 5, 6)):
            axes.plot(temps, [float(row[model_column]) for row in mine], "-", color=colour, linewidth=1,
                      label=f"{label}, model")
            measured = [(float(row[1]), float(row[measured_column])) for row in mine if row[measured_column]]
            axes.plot(*zip(*measured), "o", color=colour, markersize=4, label=f"{label}, transistors")
    threshold_axes.plot([125], [1.45], "kv", markersize=6)
    threshold_axes.annotate("at least 1.45 V at 125 C, fast", (125, 1.45), xytext=(-4, 0), textcoords="offset points",
                            fontsize=7, ha="right", va="center")
    threshold_axes.plot([27], [2.6], "k^", markersize=6)
    threshold_axes.annotate("at most 2.6 V at 27 C, slow", (27, 2.6), xytext=(6, 0), textcoords="offset points",
                            fontsize=7, ha="left", va="center")
    threshold_axes.set_ylabel("1 mA threshold, DC (V)")
    rail_axes.set_ylabel("peak rail, 0.5 A pulse from 50 Ohm (V)")
    for axes in (threshold_axes, rail_axes):
        axes.set_xlabel("temperature (C)")
        axes.grid(True, alpha=0.3)
    threshold_axes.legend(fontsize=6, loc="lower left", bbox_to_anchor=(0.0, 0.1))
    figure.suptitle("One card for each corner in 5 K steps (make records), and the transistors at -40, 27 and 125 C\n"
                    "from the model bench run that fitted the card", fontsize=8)
    save(figure, "model_temp.png")


def discharge_plot():
    figure, (rail_axes, current_axes) = plt.subplots(2, 1, figsize=(5.5, 4.2))
    for corner, label in CORNERS:
        folder = run_folder(RUNS, "discharge", f"{corner}_ipulse_0.5_temp_27_vdd_1.32")
        # the unpowered condition, the first of the deck's two
        plot = raw.last_plot(folder, "discharge_0.raw")
        time = plot["time"]
        pulse = time <= 200e-9
        rail_axes.plot(1e9 * time[pulse], plot["v(vdd)"][pulse], linewidth=1, label=label)
        # the current starts at zero and can dip a hair below it, so clip for the log axis
        current = np.maximum(plot["iclamp"], 1e-13)
        current_axes.semilogy(1e6 * time, current, linewidth=1, label=label)

    # limits over the windows they are judged in
    rail_axes.hlines(3.5, 1e9 * benches.RAIL_FROM, 1e9 * benches.PULSE_END, color="grey",
                     linestyle="--", linewidth=0.8, label="3.5 V limit")
    current_axes.hlines(1e-6, 1e6 * benches.RECOVERY_FROM, 1e6 * benches.RECOVERY_TO, color="grey",
                        linestyle="--", linewidth=0.8, label="1 uA recovery limit")

    rail_axes.set_xlim(0, 200)
    rail_axes.set_ylim(0, 4)
    rail_axes.set_xlabel("time (ns)")
    rail_axes.set_ylabel("VDD (V)")
    current_axes.set_xlim(0, 2.2)
    current_axes.set_ylim(1e-12, 1)
    current_axes.set_xlabel("time (us)")
    current_axes.set_ylabel("clamp collector\ncurrent (A)")
    for axes in (rail_axes, current_axes):
        axes.grid(True, which="major", alpha=0.3)
        axes.legend(fontsize=7, loc="upper right")
    rail_axes.set_title("Sign-off run, 0.5 A, 100 ns from 50 Ohm into an unpowered rail, then 1.32 V, 27 C\n" + VIEW,
                        fontsize=8)
    save(figure, "discharge.png")


def worst_crossing(points, gain_of):
    """(margin, crossing frequency, point) with the smallest phase margin, picked as in
    loop.scan_figures, or None where no point's loop gain crosses unity."""
    found = []
    for point in points:
        gain = gain_of(point)
        if loop.positive_feedback_above_unity(gain):
            continue
        crossing = loop.crossing_margin(point.frequency, gain)
        if crossing is not None:
            found.append((crossing[1], crossing[0], point))
    return min(found, key=lambda item: item[0]) if found else None


def loop_plot():
    scans = {}
    for corner, _ in CORNERS:
        folder = run_folder(RUNS, "stability", corner)
        scans[corner] = loop.read_scan(raw.read(os.path.join(folder, "stability.raw")))

    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True)
    for name, gain_of in (("BASE", lambda point: point.base_gain), ("B2", lambda point: point.b2_gain)):
        worst = None
        for corner, scan in scans.items():
            found = worst_crossing(scan, gain_of)
            if found is not None and (worst is None or found[0] < worst[0]):
                worst = (*found, corner)
        if worst is None:
            raise RuntimeError(f"the {name} loop gain crosses unity at no point of any corner")
        margin, crossing, point, corner = worst
        gain = gain_of(point)
        label = (f"{name}, {corner}, {point.rail_v:.2f} V, {1e3 * point.current_a:.1f} mA,"
                 f" margin {margin:.1f} deg at {crossing / 1e6:.0f} MHz")
        lines = gain_axes.semilogx(point.frequency, 20 * np.log10(np.abs(gain)), linewidth=1, label=label)
        phase_axes.semilogx(point.frequency, np.degrees(np.unwrap(np.angle(gain))), linewidth=1,
                            color=lines[0].get_color())
        gain_axes.plot(crossing, 0, "o", markersize=4, color=lines[0].get_color())
        phase_axes.plot(crossing, margin - 180, "o", markersize=4, color=lines[0].get_color())

    gain_axes.axhline(0, color="grey", linewidth=0.8)
    phase_axes.axhline(-180, color="grey", linewidth=0.8)
    phase_axes.axhline(-135, color="grey", linestyle="--", linewidth=0.8, label="45 deg margin")
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_xlim(1e5, 1e10)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="major", alpha=0.3)
        axes.legend(fontsize=6.5, loc="lower left")
    gain_axes.set_title("Sign-off run, loop gains at their worst scan points (Tian's method)\n" + VIEW,
                        fontsize=8)
    save(figure, "loop.png")


def leakage_plot():
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for corner, label in CORNERS:
        leakage = []
        for temperature in LEAKAGE_TEMPERATURES:
            folder = run_folder(RECORDS, f"leakage_{corner}", "spec", "leakage",
                                f"{corner}_temp_{float(temperature)}_vdd_1.32")
            leakage.append(benches.leakage(folder)["supply_na"])
        axes.semilogy(LEAKAGE_TEMPERATURES, leakage, "o-", markersize=3, linewidth=1, label=f"{label}, 1.32 V")

    # each corner's fitted model at 1.32 V (make records)
    rows = model_rows()
    for (corner, label), colour in zip(CORNERS, ["C0", "C1", "C2"]):
        mine = [row for row in rows if row[0] == corner]
        axes.semilogy([float(row[1]) for row in mine], [float(row[4]) for row in mine], "--", color=colour,
                      linewidth=1, label=f"{label}, model")

    # the 27 C row is judged at 1.2 V and the typical corner, so its own sign-off run is shown
    folder = run_folder(RUNS, "leakage", "typical_temp_27_vdd_1.2")
    axes.semilogy(27, benches.leakage(folder)["supply_na"], "kD", markersize=4,
                  label="typical, 1.2 V (sign-off run)")

    axes.hlines(100, 110, 130, color="grey", linestyle="--", linewidth=1)
    axes.annotate("100 nA at 125 C, 1.32 V", (110, 100), xytext=(0, 4), textcoords="offset points",
                  fontsize=7, ha="right", va="bottom")
    axes.hlines(10, 17, 37, color="grey", linestyle="--", linewidth=1)
    axes.annotate("10 nA at 27 C, 1.2 V", (27, 10), xytext=(0, -4), textcoords="offset points",
                  fontsize=7, ha="center", va="top")

    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("supply leakage (nA)")
    axes.set_xlim(-45, 130)
    axes.set_ylim(0.05, 300)
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title("Leakage bench (make leakage-temp) and fitted model (make records)\n" + VIEW, fontsize=7)
    save(figure, "leakage.png")


def tlp_plot():
    figure, axes = plt.subplots(figsize=(5.5, 5.0))
    heat_axes = axes.twiny()
    for (corner, label), colour in zip(CORNERS, ["C0", "C1", "C2"]):
        folder = run_folder(RUNS, "tlp", f"{corner}_vdd_1.32")
        levels = tlp.read_csv(os.path.join(folder, tlp.CSV))
        current = [level.current_a for level in levels]
        axes.semilogy([level.rail_v for level in levels], current, "o-", color=colour, markersize=3, linewidth=1,
                      label=f"{label}, TLP")
        heat_axes.semilogx([level.rise_k for level in levels], current, "^:", color=colour, markersize=3.5,
                           markerfacecolor="none", linewidth=0.8, label=f"{label}, rise")

        # the model bench's DC sweep through 50 Ohm at the corner's temperature, from the same run
        plots = sweeps.iv_at_run_temperature(run_folder(RUNS, "model", corner), "iv.raw")
        rail = np.concatenate([plot["v(vdd)"] for plot in plots])
        supply = np.concatenate([plot["isupply"] for plot in plots])
        axes.semilogy(rail, np.maximum(supply, 1e-12), "--", color=colour, linewidth=0.8, label=f"{label}, DC")

    heat_axes.axvline(tlp.RISE_LIMIT_K, color="grey", linestyle="--", linewidth=0.8)
    heat_axes.annotate(f"{tlp.RISE_LIMIT_K:.0f} K", (tlp.RISE_LIMIT_K, 1e-4), xytext=(3, 0),
                       textcoords="offset points", fontsize=7, ha="left")
    axes.set_xlim(1.0, 5.5)
    axes.set_ylim(5e-5, 3)
    heat_axes.set_xlim(0.01, 1000)
    axes.set_xlabel("VDD, quasi-static or DC (V)")
    axes.set_ylabel("current (A)")
    heat_axes.set_xlabel("rise of the hottest array device (K)", fontsize=8)
    axes.grid(True, which="major", alpha=0.3)
    lines, labels = axes.get_legend_handles_labels()
    heat_lines, heat_labels = heat_axes.get_legend_handles_labels()
    axes.legend(lines + heat_lines, labels + heat_labels, fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.13),
                ncol=3)
    figure.suptitle("TLP ladder, 100 ns from 50 Ohm averaged over 70 to 90 ns, and DC through 50 Ohm,\n"
                    "each corner at its own temperature (-40, 27, 125 C), extracted leaves", fontsize=7)
    save(figure, "tlp.png")


def edge_rate_plot():
    """Whole-pulse peak against the rise time, the worst of -40, 27 and 125 C at each corner, from the
    values that the sign-off run wrote for the edge-rate rows."""
    peaks = {}
    with open(os.path.join(RUNS, "values.csv")) as stream:
        for line in stream.read().splitlines()[1:]:
            row, where, value = line.split(",")[:3]
            if row not in ("edge_rate_peak", "edge_rate_peak_powered"):
                continue
            words = where.split()
            settings = dict(word.split("=") for word in words[1:])
            key = (row, words[0], float(settings["edge"]))
            peaks[key] = max(peaks.get(key, -np.inf), float(value))
    if not peaks:
        raise FileNotFoundError("the last sign-off run wrote no edge-rate rows")
    figure, axes = plt.subplots(figsize=(5.5, 3.8))
    for (corner, label), colour in zip(CORNERS, ["C0", "C1", "C2"]):
        for row, style, condition in (("edge_rate_peak", "o--", "unpowered"), ("edge_rate_peak_powered", "s-",
                                                                                "powered at 1.32 V")):
            edges = sorted(edge for name, where, edge in peaks if name == row and where == corner)
            axes.plot(edges, [peaks[(row, corner, edge)] for edge in edges], style, color=colour, markersize=3.5,
                      linewidth=1, label=f"{label}, {condition}")
    axes.axhline(3.6, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(4.5, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("rise and fall time (ns)")
    axes.set_ylabel("whole-pulse peak of VDD (V)")
    axes.set_ylim(2.5, 4.7)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower center")
    figure.suptitle("0.5 A for 100 ns from 50 Ohm into the domain's 100 pF, worst of -40, 27 and 125 C,\n"
                    f"{VIEW}", fontsize=7)
    save(figure, "edge_rate.png")


PLOTS = {"iv": iv_plot, "model_temp": model_temp_plot, "discharge": discharge_plot, "loop": loop_plot,
         "leakage": leakage_plot, "tlp": tlp_plot, "edge_rate": edge_rate_plot}

if __name__ == "__main__":
    for name in sys.argv[1:] or PLOTS:
        PLOTS[name]()
