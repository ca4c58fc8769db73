# katydid-guard

katydid-guard is a power-rail ESD clamp hard macro for the always-on 1.2 V domain of a low-power processor on IHP SG13G2. It sits between VDD and VSS, leaks a few nanoamperes in standby, and shunts a discharge on VDD to VSS through an array of npn13G2 transistors. A string of diode-connected npn13G2 junctions and an rhigh resistor sense the rail level, so the clamp fires on a voltage, not on an edge, and nothing in it is a leaky RC timer or a MOS capacitor. The kit's ESD diode `diodevss_2kv` carries the negative polarity from VSS to VDD.

```
 VDD ─────┬──────────────┬───────────────────────────── Rrail ──┐ VDDC
          │              │ source                               │
        R_det        MP pMOS driver                     ┌───────┴───────┐
          │              │ drain                        │ Q1 pre-driver │
 GATE ────┼──── gate ────┘ DRIVE ──►|── BASE ─────────► │ Q2 array x20  │
          │                  D_out      │               │ Rb1 Rb2 RE    │
   3 npn13G2 junctions           MN keeper, gate TAP    └───────┬───────┘
          │                             │                       │ VSSC
 VSS ─────┴─────────────────────────────┴────────────── Rgnd ───┘
```

| Port | Direction | Layer | Description |
|---|---|---|---|
| VDD | inout | TopMetal2, along the top edge | protected always-on rail, 1.08 to 1.32 V |
| VSS | inout | TopMetal1, along the bottom edge | ground and substrate |

The drawn macro is 124.24 x 155.28 um (19,292 um2). Its abstract is `lef/katydid.lef` and its black-box module `verilog/katydid.v`, and `make layout` writes the GDS to `build/gds/katydid.gds`.

```
make         # every bench at every corner, then the table of rows
make test    # pytest, the layout rule check, then signoff run of each configuration (what CI runs)
```

`signoff` is the sign-off command installed on this kind of machine, and only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every row that failed is listed in `signoff/pending` with its reason.

## Results

All figures below come from `signoff run signoff/katydid.toml` in the last whole CI run, `.ci/run` on a clean clone of commit 3f0a2b8 (2026-12-24, signoff 1.6c). Its table of figures is identical to those of the CI runs on commits 3f682fe and 800de52 before it, on the same netlists, from whose clone the records, the crossings and the datasheet plots were made. In the column "View", "schematic" means that the detector, the trigger, the output diode and the reverse diode are their schematics (the first three with estimated wire capacitance), while the clamp array's two drawn leaves, `katydid_unit` and `katydid_drive`, run as extracted netlists and the metal between them and the macro's pins is the resistance computed from the drawn widths by the layout script. signoff prints these rows as met on the schematic. "Model" means the Verilog-A model fitted at the corner from the same leaves. Extraction gives capacitance only.

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| Leakage at 1.2 V, 27 C | at most 10 nA | 0.14 nA | typical | schematic |
| Leakage at 1.32 V, 125 C | at most 100 nA | 64.7 nA | fast | schematic |
| The same, the project's own bound (project row) | at most 65 nA | 64.7 nA | fast | schematic |
| 1 mA threshold at 125 C | at least 1.45 V | 1.805 V | fast | schematic |
| The same over 20 mismatch samples | at least 1.45 V | 1.798 V | fast | schematic |
| 1 mA threshold at 27 C | at most 2.6 V | 2.341 V | slow | schematic |
| The same over 20 mismatch samples (project row) | at most 2.6 V | 2.349 V | slow | schematic |
| Rail at 0.5 A, 10 ns to the pulse's end | at most 3.5 V | 3.05 V | slow, 27 C | schematic |
| The same over 8 mismatch samples | at most 3.5 V | 2.95 V | typical, 27 C | schematic |
| Rail at 0.5 A, -40 C (reported) | none | 3.16 V | slow | schematic |
| Clamp current 1 us after the pulse, rail at 1.32 V | at most 1 uA | 0.28 nA | slow, 125 C | schematic |
| Clamp current 1 us after a 10 ns power-up step | at most 1 uA | 2.0 nA | slow | schematic |
| The same with worst-case resistors, the hot crossing (project row) | at most 1 uA | 5.2 nA | fast | schematic |
| Peak clamp current during a 0.1 ms power-up ramp | at most 1 uA | 0.22 nA | fast | schematic |
| Phase margin at BASE over the scan from below the threshold to 0.5 A | at least 45 deg | 75.0 deg | fast | schematic |
| Phase margin at B2 over the same scan (project row) | at least 45 deg | 52.5 deg | typical | schematic |
| Rail swing with a held 50 Ohm source, 20 levels, 27 and 125 C (project row) | at most 50 mV | 5.0 mV | fast, 125 C | schematic |
| Lowest rail of the fired clamp at 125 C (project row) | at least 1.6 V | 1.805 V | fast | schematic |
| Self-heating of an array device at 0.5 A, 27 C (project row) | at most 100 K | 65 K | slow | schematic |
| The same over 8 mismatch samples (project row) | at most 100 K | 93 K | typical | schematic |
| Emitter current of an array device over 8 mismatch samples (project row) | at most 42 mA | 35.2 mA | typical | schematic |
| Whole-pulse peak at 0.5 A, unpowered rail, -40, 27 and 125 C (project row) | at most 4.5 V | 3.66 V | slow, -40 C | schematic |
| The same on a rail powered at 1.32 V (project row) | at most 4.5 V | 4.33 V | slow, -40 C | schematic |
| Lowest rail from 10 ns of a -0.5 A pulse (project row) | at least -1.0 V | -0.89 V | slow | schematic |
| Clamp current 1 us after the negative pulse (project row) | at most 1 uA | 3.5 nA | slow | schematic |
| HBM network current at release, 1 and 4 kV, both polarities (project row) | at most 1 mA | 0.012 mA | slow, -4 kV | schematic |
| Clamp current 1 us after an HBM release, same levels (project row) | at most 1 uA | 8.1 nA | slow, -4 kV | schematic |
| Self-heating in a 1 kV HBM event, both polarities (project row) | at most 100 K | 76 K | slow, +1 kV | schematic |
| Self-heating in a 4 kV HBM event, both polarities (project row) | at most 100 K | 362 K, missed | slow, +4 kV | schematic |
| Rail at 0.5 A, model against transistors | at most 10 % | 0.99 % | typical | model |
| Rail in a -0.5 A pulse, model against transistors (project row) | at most 10 % | 0.21 % | slow | model |
| The model's 1 mA threshold at 27 C (project row) | at most 2.6 V | 2.392 V | slow | model |
| Compiled model against its fitted equations: rail, threshold, standby (project rows) | at most 20 mV, 20 mV, 5 % | 10.5 mV, 4.1 mV, 0.014 % | typical, fast, fast | model |
| Leakage at 1.32 V, 125 C (stretch) | at most 20 nA | 64.7 nA, missed | fast | schematic |
| Rail at 1 A (stretch) | at most 4 V | 3.81 V | slow, 27 C | schematic |

The leakage bench also prints the split of the supply current from the same transient. At the fast corner and 125 C the string carries 38.7 nA, MP's stack 10.0 nA, the array's collectors 12.4 nA and the reverse diode 3.5 nA, and the keeper's gate, now on the string's lowest junction (TAP), draws 0.19 nA.

The drawn array alone (`signoff run signoff/katydid_array.toml` in the same CI run, extracted array) is clean in DRC, matches in LVS for both leaves, and holds its collector at 1.36 to 1.62 V with 0.5 A forced into it, against a project limit of 1.85 V. The layout script's own rule check (`make rules`) counts no LU.b and no wide-metal spacing violation on the assembled array. The kit's DRC deck was run outside CI on the assembled array before the drive row grew for the larger Q1 and found no violation; it has not been rerun since.

The planted faults of the configuration are caught in the same run: `string_two_junctions` by the 125 C leakage (120 uA at the fast corner), `rdet_in_kilohms` by the cold threshold (2.915 V at the slow corner), the same patch by the model's fitted threshold (2.988 V at the slow corner and 27 C), and `reverse_diode_open` by the negative rail (-5.60 V at the fast corner).

One project row is open in `signoff/pending`: the 4 kV HBM event heats the array far past the 100 K bound, so the macro is rated 1 kV. The datasheet, `doc/datasheet.md`, explains the operation, the behavioural model and its records, and shows the main curves, and `doc/failures.md` records every design failure met on the way.

That CI run ended in `SIGNOFF OPEN` for `katydid`, with that row as the only open one, and in `SIGNOFF PASS` for `katydid_array`. From the clone to the last verdict it took 6 minutes 49 seconds of wall time on eight cores (the runs on 800de52 and 3f682fe took 7 minutes 58 seconds and 16 minutes 23 seconds, the difference in the spec stage).

## Tools and commands

The project needs ngspice 45, OpenVAF, KLayout 0.30 with the kit's PCell library, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and the klayout module (`requirements.txt`), and `signoff`. `signoff` runs the benches at every corner, holds each figure to the specification, checks the drawn leaves, plants the faults listed in the configuration, and ends with one verdict line. The datasheet plots also need matplotlib.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, draws the array, runs every bench at every corner (about 6 minutes on eight cores, the spec stage of the CI run) and prints the table of rows; it fails when a row misses that `signoff/pending` does not list |
| `make test` | runs the pytest tests, the rule check on the drawn array, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the array and the four sense leaves (detector, trigger, output diode and reverse diode) into `build/gds/` and types out `netlist/katydid_array.spice` and `netlist/katydid_metal.spice` |
| `make rules` | measures LU.b and the wide-metal spacing on the assembled array |
| `make layout-plots` | redraws `doc/array.png` and `doc/macro.png` from the drawn layout |
| `make sizing` | sweeps the kit's devices and prints the sizes that the netlists use |
| `make model` | compiles `model/katydid.va` with OpenVAF into `build/model/` |
| `make records` | fits the model at each corner and runs it to 2 A and from -40 to 125 C in 5 K steps (about 6 minutes) |
| `make leakage-temp` | runs the leakage bench from -40 to 125 C at 1.32 V at each corner |
| `make crossings` | runs the threshold, leakage, power-up, discharge, stability and negative benches at the hot, cold and fast low-supply crossings of the locked corners (`signoff/crossings/katydid.toml`), outside CI |
| `make plots` | redraws the datasheet plots from the last `signoff run`, `make records` and `make leakage-temp` |

CI runs `.ci/run`, which checks for the tools above and runs `make test`.

## Files

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a file: `katydid` (top level), `katydid_detector`, `katydid_trigger`, `katydid_outdiode`, `katydid_reverse`, the drawn leaves `katydid_unit` and `katydid_drive`, and the generated `katydid_array` and `katydid_metal` |
| `layout/` | `build.py`, which draws the macro with the helpers of `drawing.py` and one module a part (`katydid_array.py` for the clamp array, `katydid_sense.py` for the sense leaves), types out the generated netlists, the plot script, and the rule check |
| `benches/` | ngspice decks: threshold, leakage, discharge (unpowered and powered), negative discharge, human-body model, power-up, stability scan, held source, holding branch, and the array alone |
| `model/` | the Verilog-A model of the macro |
| `python/katydid/` | raw-file reader, the bench figures, the loop-gain scan, sizing, the model bench and its fit |
| `python/` | the benches' entry points and the model records |
| `signoff/` | the two configurations, the locked limits, the pending list, and under `crossings/` the macro's configuration with the crossings of the corners, for `make crossings` |
| `tests/` | pytest tests, `cases/` with the generators of synthetic inputs, `faults/` with the planted faults |
| `doc/` | datasheet, design review, design failures, plots |
