#!/usr/bin/env python3
# Model records: the I-V to 2 A, and the threshold, the rail at 0.5 A and the standby current at
# 1.32 V from -40 to 125 C, from each corner's fitted card.
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from katydid import figures, fit, model_bench, raw, sweeps  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["slow", "typical", "fast"]
TEMPS = sorted(set(range(-40, 126, 5)) | {27})
LEVELS = [0.5, 1.0, 1.5, 2.0]
STANDBY_V = 1.32


def simulate(folder, name, body):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as stream:
        stream.write(f"katydid model record: {name}\n.option num_threads=1\n{body.strip()}\n.end\n")
    output = os.path.join(folder, f"{name}.raw")
    if os.path.exists(output):
        os.remove(output)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment, timeout=1800)
    with open(os.path.join(folder, f"{name}.log")) as log:
        found = sweeps.ERROR.search(log.read())
    if result.returncode or found:
        raise sweeps.SimulationError(f"{name}: ngspice failed; see {folder}/{name}.log")
    return raw.read(output)


def corner_records(records, corner):
    fitted = os.path.join(records, f"model_{corner}", "spec", "model", corner)
    with open(os.path.join(fitted, "katydid_card.spice")) as stream:
        card = stream.read()
    folder = os.path.join(records, "model_records", corner)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(f"set num_threads=1\nosdi '{os.path.join(ROOT, 'build', 'model', 'katydid.osdi')}'\n")
    instance = card + "NDUT VDD 0 katydid_card\n"
    temp = sweeps.run_temperature(fitted)

    # I-V through 50 Ohm to 2 A at the corner's temperature
    iv = simulate(folder, "iv_2a", model_bench.iv_deck(instance, "iv_2a", 110, 0.05, [temp]))
    rail = np.concatenate([plot["v(vdd)"] for plot in iv])
    current = np.concatenate([plot["isupply"] for plot in iv])
    order = np.argsort(current, kind="stable")
    rails = {level: float(np.interp(level, current[order], rail[order])) for level in LEVELS}

    # the transistors' I-V at the same temperature from the fit run, which ends near 1 A
    transistors = sweeps.iv_at_run_temperature(fitted, "iv.raw")
    t_rail = np.concatenate([plot["v(vdd)"] for plot in transistors])
    t_current = np.concatenate([plot["isupply"] for plot in transistors])
    t_order = np.argsort(t_current, kind="stable")
    rail_1a_transistors = float(np.interp(1.0, t_current[t_order], t_rail[t_order])) if t_current.max() >= 1.0 else None

    # threshold and standby current over temperature
    sweeps_by_temp = simulate(folder, "threshold_temp", model_bench.threshold_deck(instance, "threshold_temp", TEMPS))
    if len(sweeps_by_temp) != len(TEMPS):
        raise sweeps.SimulationError(f"threshold_temp: {len(sweeps_by_temp)} sweeps for {len(TEMPS)} temperatures")
    thresholds = {t: figures.threshold(plot.scale, plot["v(vdd)"], plot["isupply"])
                  for t, plot in zip(TEMPS, sweeps_by_temp)}
    standby = {t: model_bench.supply_at(plot, STANDBY_V) for t, plot in zip(TEMPS, sweeps_by_temp)}

    # peak rail of the 0.5 A pulse over temperature
    pulses = simulate(folder, "pulse_temp", model_bench.pulse_deck(instance, "pulse_temp", TEMPS))
    if len(pulses) != len(TEMPS):
        raise sweeps.SimulationError(f"pulse_temp: {len(pulses)} runs for {len(TEMPS)} temperatures")
    peaks = {t: model_bench.rail_peak(plot) for t, plot in zip(TEMPS, pulses)}

    # the transistors at the fit's temperatures, from the same run
    measured = {t: figures.threshold(plot.scale, plot["v(vdd)"], plot["iclamp"])
                for t, plot in zip(sweeps.FIT_TEMPS, raw.read(os.path.join(fitted, "trigger.raw")))}
    measured_peaks = {t: model_bench.rail_peak(plot)
                      for t, plot in zip(sweeps.FIT_TEMPS, raw.read(os.path.join(fitted, "pulse.raw")))}
    return dict(rails=rails, rail_1a_transistors=rail_1a_transistors, thresholds=thresholds, standby=standby,
                peaks=peaks, measured=measured, measured_peaks=measured_peaks)


def main(records):
    lines = ["| Corner | Rail at 0.5 A (V) | 1 A (V) | 1 A, transistors (V) | 1.5 A (V) | 2 A (V) |",
             "|---|---|---|---|---|---|"]
    over = ["| Corner | Temperature (C) | Threshold, model (V) | Transistors (V) | Error (%) "
            "| Rail at 0.5 A, model (V) | Transistors (V) | Error (%) |",
            "|---|---|---|---|---|---|---|---|"]
    table = ["corner,temp_c,vt_model_v,vt_transistors_v,standby_model_na,rail_model_v,rail_transistors_v"]
    failures = []
    for corner in CORNERS:
        found = corner_records(records, corner)
        rails, transistors_1a, thresholds = found["rails"], found["rail_1a_transistors"], found["thresholds"]
        measured, peaks, measured_peaks = found["measured"], found["peaks"], found["measured_peaks"]
        shown = f"{transistors_1a:.3f}" if transistors_1a is not None else "not reached"
        lines.append(f"| {corner} | {rails[0.5]:.3f} | {rails[1.0]:.3f} | {shown} | {rails[1.5]:.3f} | {rails[2.0]:.3f} |")
        for temp, value in thresholds.items():
            shown_measured = f"{measured[temp]:.4f}" if temp in measured else ""
            shown_peak = f"{measured_peaks[temp]:.4f}" if temp in measured_peaks else ""
            table.append(f"{corner},{temp},{value:.4f},{shown_measured},{1e9 * found['standby'][temp]:.4g},"
                         f"{peaks[temp]:.4f},{shown_peak}")
        for temp in sweeps.FIT_TEMPS:
            threshold_error = model_bench.error_pct(thresholds[temp], measured[temp])
            rail_error = model_bench.error_pct(peaks[temp], measured_peaks[temp])
            over.append(f"| {corner} | {temp} | {thresholds[temp]:.3f} | {measured[temp]:.3f} | {threshold_error:.2f} "
                        f"| {peaks[temp]:.3f} | {measured_peaks[temp]:.3f} | {rail_error:.2f} |")
        if corner == "fast" and min(thresholds[t] for t in thresholds if t >= 125) < 1.45:
            failures.append("fast corner: the model's threshold at 125 C is below 1.45 V")
        if corner == "slow" and thresholds[27] > 2.6:
            failures.append("slow corner: the model's threshold at 27 C is above 2.6 V")
        low, high = min(thresholds.values()), max(thresholds.values())
        lines.append(f"|  | threshold {low:.3f} to {high:.3f} V from -40 to 125 C | | | | |")
        low, high = min(peaks.values()), max(peaks.values())
        lines.append(f"|  | rail at 0.5 A {low:.3f} to {high:.3f} V from -40 to 125 C | | | | |")
    with open(os.path.join(records, "model_temp.csv"), "w") as stream:
        stream.write("\n".join(table) + "\n")
    with open(os.path.join(records, "records.md"), "w") as stream:
        stream.write("\n".join(lines) + "\n\n" + "\n".join(over) + "\n")
    print("\n".join(lines))
    print()
    print("\n".join(over))
    print(f"threshold, rail and standby over temperature: {os.path.join(records, 'model_temp.csv')}")
    for failure in failures:
        print(f"record missed: {failure}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(os.path.abspath(sys.argv[1])))
    except (OSError, raw.RawError, figures.MeasureError, fit.FitError, sweeps.SimulationError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        sys.exit(1)
