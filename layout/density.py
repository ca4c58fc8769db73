"""Densities of the whole macro from the kit's DRC run in a folder, and the rules that run missed.

The macro is a block under the chip's fill, so only the global minimum densities may be missed
(AFil.g, GFil.g and Mn.j); any other violation, or a run without its density report, fails."""

import glob
import re
import sys

FILL_MINIMA = {"AFil.g", "GFil.g", "M1.j", "M2.j", "M3.j", "M4.j", "M5.j", "TM1.c", "TM2.c"}


def main(folder):
    densities, violated = [], None
    for path in sorted(glob.glob(f"{folder}/*.log")):
        with open(path) as stream:
            for line in stream:
                found = re.search(r"(\w+)\s+Density % =\s*([0-9.]+)%\s*(\[.*\])", line)
                if found:
                    densities.append(found.groups())
                found = re.search(r"Violated rules are : \{(.*)\}", line)
                if found:
                    violated = {rule.strip(" '") for rule in found.group(1).split(",") if rule.strip()}
    if not densities:
        print(f"density: no density report in {folder}", file=sys.stderr)
        return 1
    for layer, value, bounds in densities:
        print(f"{layer} = {value} %  {bounds}")
    violated = violated or set()
    print("missed fill minima: " + (", ".join(sorted(violated & FILL_MINIMA)) or "none"))
    others = violated - FILL_MINIMA
    if others:
        print("density: the kit's deck found other violations: " + ", ".join(sorted(others)), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
