#!/usr/bin/env python3
"""Table of the figures that extraction moves, from two signoff sim folders of the same benches:
one run on the leaves' schematics and one on their extractions."""

import glob
import os
import re
import sys

FIGURES = [
    ("threshold", "vdd_1ma_v", "1 mA threshold", "V"),
    ("discharge", "rail_max_v", "rail from 10 ns, unpowered", "V"),
    ("discharge", "rail_peak_v", "whole-pulse peak, unpowered", "V"),
    ("discharge", "powered_rail_max_v", "rail from 10 ns, powered", "V"),
    ("discharge", "powered_rail_peak_v", "whole-pulse peak, powered", "V"),
    ("discharge", "gate_v", "GATE at 90 ns, unpowered", "V"),
    ("powerup", "step_ic_ua", "clamp current 1 us after a step", "uA"),
    ("powerup", "step_release_ns", "release after a step", "ns"),
    ("powerup", "step_wcs_release_ns", "release after a step, hot crossing", "ns"),
]


def figures(folder):
    """{(bench, run, name): value} from every post.log under folder/spec."""
    found = {}
    for path in glob.glob(os.path.join(folder, "spec", "*", "*", "post.log")):
        bench, run = path.split(os.sep)[-3:-1]
        with open(path) as stream:
            for line in stream:
                match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)\s*", line)
                if match:
                    found[(bench, run, match.group(1))] = float(match.group(2))
    return found


def main(schematic_folder, extracted_folder):
    schematic, extracted = figures(schematic_folder), figures(extracted_folder)
    lines = ["| Figure | Run | Schematic | Extracted | Change |", "|---|---|---|---|---|"]
    missing = []
    for bench, name, label, unit in FIGURES:
        runs = sorted({run for key_bench, run, _ in schematic if key_bench == bench})
        if not runs:
            missing.append(f"{bench} in {schematic_folder}")
        for run in runs:
            before, after = schematic.get((bench, run, name)), extracted.get((bench, run, name))
            if before is None or after is None:
                missing.append(f"{bench} {run} {name}")
                continue
            change = f"{after - before:+.4g} {unit}"
            lines.append(f"| {label} | {run.replace('_', ' ')} | {before:.4g} {unit} | {after:.4g} {unit} | {change} |")
    print("\n".join(lines))
    if missing:
        print("compare: no figure for " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
