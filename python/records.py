#!/usr/bin/env python3
# Model records: the I-V to 2 A, and the threshold and the standby current at 1.32 V from -40 to
# 125 C, from each corner's fitted card.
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

    # I-V through 50 Ohm to 2 A, at the corner's temperature as in the fit run
    iv = simulate(folder, "iv_2a", f".temp {corner_temperature(fitted)}\n"
                  + model_bench.iv_deck(instance, "iv_2a", 110, 0.05))
    rail = np.concatenate([plot["v(vdd)"] for plot in iv])
    current = np.concatenate([plot["isupply"] for plot in iv])
    order = np.argsort(current, kind="stable")
    rails = {level: float(np.interp(level, current[order], rail[order])) for level in LEVELS}

    # the transistors' I-V from the same fit run, which ends near 1 A
    transistors = raw.read(os.path.join(fitted, "iv.raw"))
    t_rail = np.concatenate([plot["v(vdd)"] for plot in transistors])
    t_current = np.concatenate([plot["isupply"] for plot in transistors])
    t_order = np.argsort(t_current, kind="stable")
    rail_1a_transistors = float(np.interp(1.0, t_current[t_order], t_rail[t_order])) if t_current.max() >= 1.0 else None

    # threshold over temperature
    loops = "\n".join(f"option temp={temp}\ndc VSUP 0 4 0.001\nlet isupply = -i(vsup)\n"
                      f"write threshold_temp.raw v(vdd) isupply" for temp in TEMPS)
    sweeps_by_temp = simulate(folder, "threshold_temp", f"""
VSUP SUP 0 0
RSUP SUP VDD 1
{instance}
.control
set appendwrite
save v(vdd) i(vsup)
{loops}
.endc
""")
    if len(sweeps_by_temp) != len(TEMPS):
        raise sweeps.SimulationError(f"threshold_temp: {len(sweeps_by_temp)} sweeps for {len(TEMPS)} temperatures")
    thresholds = {temp: figures.threshold(plot.scale, plot["v(vdd)"], plot["isupply"])
                  for temp, plot in zip(TEMPS, sweeps_by_temp)}
    standby = {temp: model_bench.supply_at(plot, STANDBY_V) for temp, plot in zip(TEMPS, sweeps_by_temp)}
    measured = {temp: figures.threshold(plot.scale, plot["v(vdd)"], plot["iclamp"])
                for temp, plot in zip(sweeps.TRIGGER_TEMPS, raw.read(os.path.join(fitted, "trigger.raw")))}
    return rails, rail_1a_transistors, thresholds, standby, measured


def corner_temperature(fitted):
    """The .temp line of the fit run's kit header."""
    with open(os.path.join(fitted, "header.spice")) as stream:
        for line in stream:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".temp":
                return float(words[1])
    raise sweeps.SimulationError(f"no .temp line in {os.path.join(fitted, 'header.spice')}")


def main(records):
    lines = ["| Corner | Rail at 0.5 A (V) | 1 A (V) | 1 A, transistors (V) | 1.5 A (V) | 2 A (V) |",
             "|---|---|---|---|---|---|"]
    table = ["corner,temp_c,vt_model_v,vt_transistors_v,standby_model_na"]
    failures = []
    for corner in CORNERS:
        rails, transistors_1a, thresholds, standby, measured = corner_records(records, corner)
        shown = f"{transistors_1a:.3f}" if transistors_1a is not None else "not reached"
        lines.append(f"| {corner} | {rails[0.5]:.3f} | {rails[1.0]:.3f} | {shown} | {rails[1.5]:.3f} | {rails[2.0]:.3f} |")
        for temp, value in thresholds.items():
            shown_measured = f"{measured[temp]:.4f}" if temp in measured else ""
            table.append(f"{corner},{temp},{value:.4f},{shown_measured},{1e9 * standby[temp]:.4g}")
        if corner == "fast" and min(thresholds[t] for t in thresholds if t >= 125) < 1.45:
            failures.append("fast corner: the model's threshold at 125 C is below 1.45 V")
        if corner == "slow" and thresholds[27] > 2.6:
            failures.append("slow corner: the model's threshold at 27 C is above 2.6 V")
        low, high = min(thresholds.values()), max(thresholds.values())
        lines.append(f"|  | threshold {low:.3f} to {high:.3f} V from -40 to 125 C | | | | |")
    with open(os.path.join(records, "threshold_temp.csv"), "w") as stream:
        stream.write("\n".join(table) + "\n")
    with open(os.path.join(records, "records.md"), "w") as stream:
        stream.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"threshold over temperature: {os.path.join(records, 'threshold_temp.csv')}")
    for failure in failures:
        print(f"record missed: {failure}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(os.path.abspath(sys.argv[1])))
    except (OSError, raw.RawError, figures.MeasureError, fit.FitError, sweeps.SimulationError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        sys.exit(1)
