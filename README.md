# katydid-guard

katydid-guard is a power-rail ESD clamp hard macro for the always-on 1.2 V domain of a low-power processor on IHP SG13G2. It sits between VDD and VSS, leaks a few nanoamperes in standby, and shunts a discharge into VDD through an array of npn13G2 transistors. A string of diode-connected npn13G2 junctions and an rhigh resistor sense the rail level, so the clamp fires on a voltage, not on an edge, and nothing in it is a leaky RC timer or a MOS capacitor.

```
 VDD ─────┬──────────────┬───────────────────────────── Rrail ──┐ VDDC
          │              │ source                               │
        R_det        MP pMOS driver                     ┌───────┴───────┐
          │              │ drain                        │ Q1 pre-driver │
 GATE ────┼──── gate ────┘ DRIVE ──►|── BASE ─────────► │ Q2 array x20  │
          │                  D_out      │               │ Rb1  Rb2      │
   3 npn13G2 junctions           MN keeper, gate GATE   └───────┬───────┘
          │                             │                       │ VSSC
 VSS ─────┴─────────────────────────────┴────────────── Rgnd ───┘
```

| Port | Direction | Description |
|---|---|---|
| VDD | inout | protected always-on rail, 1.08 to 1.32 V |
| VSS | inout | ground and substrate |

## Results

All figures below come from `signoff run signoff/katydid.toml` of 2026-12-24 (signoff 1.6c) on the schematic of all four leaves, with estimated wire capacitance and the estimated rail and ground metal. No layout is drawn yet, so no figure is from an extracted netlist, although the specification asks for extraction on the rows marked so.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Leakage at 1.2 V, 27 C | at most 10 nA | 2.75 nA | typical |
| Leakage at 1.32 V, 125 C | at most 100 nA | 83.2 nA | fast |
| 1 mA threshold at 125 C | at least 1.45 V | 1.980 V | fast |
| The same over 20 mismatch samples | at least 1.45 V | 1.970 V | fast |
| 1 mA threshold at 27 C | at most 2.6 V | 2.550 V | slow |
| Rail at 0.5 A, 10 ns to the pulse's end | at most 3.5 V | 2.48 V | slow, 27 C |
| The same over 8 mismatch samples | at most 3.5 V | 2.34 V | typical, 27 C |
| Rail at 0.5 A, -40 C (reported) | none | 2.46 V | slow |
| Clamp current 1 us after the pulse, rail at 1.32 V | at most 1 uA | 0.16 nA | fast, 125 C |
| Clamp current 1 us after a 10 ns power-up step | at most 1 uA | 0.16 nA | fast |
| Peak clamp current during a 0.1 ms power-up ramp | at most 1 uA | 0.16 nA | fast |
| Self-heating of an array device at 0.5 A, 27 C (project row) | at most 100 K | 88 K | slow |
| Phase margin of the trigger loop at 0.5 A | at least 45 deg | none | see below |
| Model against transistors at 0.5 A | at most 10 % | none | model not built |
| Leakage at 1.32 V, 125 C (stretch) | at most 20 nA | 83.2 nA, missed | fast |
| Rail at 1 A (stretch) | at most 4 V | 2.91 V | slow, 27 C |

The stability row has no figure. At 0.5 A the array carries the current in avalanche near 2.3 V, below the level at which MP conducts, so the trigger loop's gain stays far below unity at every frequency and there is no crossing at which to take a phase margin. `signoff/pending` lists it with the other open items. The datasheet, `doc/datasheet.md`, explains the operation and shows the main curves.

## Tools and commands

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest (`requirements.txt`), and `signoff`, the sign-off command installed on this kind of machine. `signoff` runs the benches at every corner, holds each figure to the specification, plants the faults listed in the configuration, and ends with one verdict line. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, runs every bench at the typical corner and prints their tables (`make CORNER=slow` for another corner); it ends in an error while a row gives no figure, as the stability row does now |
| `make test` | runs the pytest tests, then `signoff run` on each configuration in `signoff/` |
| `make sizing` | sweeps the kit's devices and prints the sizes that the netlists use |
| `python3 doc/plots.py` | redraws the datasheet plots from the last `signoff run` |

CI runs `.ci/run`, which checks for the tools above and runs `make test`.

## Files

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a file: `katydid` (top level), `katydid_detector`, `katydid_trigger`, `katydid_outdiode`, `katydid_array`, and `katydid_metal` with the rail and ground metal |
| `benches/` | ngspice decks: threshold, leakage, discharge, power-up and stability |
| `python/katydid/` | raw-file reader, the bench figures, sizing |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, `cases/` with the synthetic inputs, `faults/` with the planted faults |
| `doc/` | datasheet, design review, design failures, plots |
