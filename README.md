# katydid-guard

katydid-guard is a power-rail ESD clamp hard macro for the always-on 1.2 V domain of a low-power processor on IHP SG13G2. It sits between VDD and VSS, leaks a few nanoamperes in standby, and shunts a discharge on VDD to VSS through an array of npn13G2 transistors. A string of diode-connected npn13G2 junctions and an rhigh resistor sense the rail level, so the clamp decides on a voltage and nothing in it is a leaky RC timer or a MOS capacitor. A 2 pF MIM capacitor from the rail to the array's bases adds a fast path that turns the array on during the edge of a discharge, on a powered rail as on an unpowered one, and a 0.3 pF one from the rail to the trigger's BASE covers the slower edges that the first one leaves. Neither carries standby current. The kit's ESD diode `diodevss_2kv` carries the negative polarity from VSS to VDD.

```
 VDD ─────┬──────────────┬───────────────────────────── Rrail ──┐ VDDC
          │              │ source                               │
        R_det        MP pMOS driver                     ┌───────┴───────┐
          │              │ drain                        │ Q1 pre-driver │
 GATE ────┼──── gate ────┘ DRIVE ──►|── BASE ─────────► │ Q2 array x28  │
          │                  D_out      │               │ Rb1 Rb2 RE CF │
   3 npn13G2 junctions      MN keeper, gate TAP; CB    └───────┬───────┘
          │                             │                       │ VSSC
 VSS ─────┴─────────────────────────────┴────────────── Rgnd ───┘
```

| Port | Direction | Layer | Description |
|---|---|---|---|
| VDD | inout | TopMetal2, along the top edge | protected always-on rail, 1.08 to 1.32 V |
| VSS | inout | TopMetal1, along the bottom edge | ground and substrate |

The drawn macro is 109.44 x 217.45 um (23,798 um2). Its abstract is `lef/katydid.lef` and its black-box module `verilog/katydid.v`, and `make layout` writes the GDS to `build/gds/katydid.gds`.

```
make         # every bench at every corner, then the table of rows
make test    # pytest, the layout rule check, then signoff run of each configuration (what CI runs)
```

`signoff` is the sign-off command installed on this kind of machine, and only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every row that failed is listed in `signoff/pending` with its reason.

## Results

All figures below come from `signoff run signoff/katydid.toml` in the whole CI run, `.ci/run` on a clean clone of commit e73128d (2026-12-25, signoff 1.6c), except the power-up ramp's row, which comes from `signoff sim` of the power-up bench at the three corners on commit 6dfb180 (2026-12-25, no mismatch samples). Every leaf of the macro is drawn, so every transistor row runs on extracted leaves, and signoff marks those rows "(extracted)". In the column "View", "extracted" means Magic's extractions of the detector, trigger, output diode and the array's unit and drive cells (capacitance only), the layout script's own netlist of the reverse diode leaf, whose ESD device Magic cannot read, and the array's and top cell's metal as resistors and capacitors computed from the drawn shapes. "Model" means the Verilog-A model, one card for each corner fitted from the same netlists at -40, 27 and 125 C.

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| Leakage at 1.2 V, 27 C | at most 10 nA | 0.17 nA | typical, 27 C | extracted |
| Leakage at 1.32 V, 125 C | at most 100 nA | 60.7 nA | fast, 125 C | extracted |
| The same, the project's own bound (project row) | at most 65 nA | 60.7 nA | fast, 125 C | extracted |
| 1 mA threshold at 125 C | at least 1.45 V | 1.862 V | fast, 125 C | extracted |
| The same over 20 mismatch samples | at least 1.45 V | 1.851 V | fast, 125 C | extracted |
| 1 mA threshold at 27 C | at most 2.6 V | 2.429 V | slow, 27 C | extracted |
| The same over 20 mismatch samples (project row) | at most 2.6 V | 2.438 V | slow, 27 C | extracted |
| Rail at 0.5 A, 10 ns to the pulse's end | at most 3.5 V | 3.05 V | slow, 27 C | extracted |
| The same over 8 mismatch samples | at most 3.5 V | 2.95 V | typical, 27 C | extracted |
| Rail at 0.5 A, -40 C (reported) | none | 3.14 V | slow, -40 C | extracted |
| Clamp current 1 us after the pulse, rail at 1.32 V | at most 1 uA | 1.23 nA | slow, 125 C | extracted |
| Clamp current 1 us after a 10 ns power-up step | at most 1 uA | 1.49 nA | slow | extracted |
| The same with worst-case resistors, the hot crossing (project row) | at most 1 uA | 89 nA | fast | extracted |
| Peak clamp current during a 0.1 ms power-up ramp | at most 1 uA | 1.59 nA | slow | extracted |
| Phase margin at BASE over the scan from below the threshold to 0.5 A | at least 45 deg | 82.4 deg | slow | extracted |
| Phase margin at B2 over the same scan (project row) | at least 45 deg | 85.5 deg | slow | extracted |
| Rail swing with the source held at each scan point left out of a margin (project row) | at most 50 mV | 2.2 mV | slow | extracted |
| Rail swing with a held 50 Ohm source, 20 levels, 27 and 125 C (project row) | at most 50 mV | 6.6 mV | fast, 125 C | extracted |
| Lowest rail of the fired clamp at 125 C (project row) | at least 1.6 V | 1.864 V | fast, 125 C | extracted |
| Self-heating of an array device at 0.5 A, 27 C (project row) | at most 100 K | 64 K | slow, 27 C | extracted |
| The same over 8 mismatch samples (project row) | at most 100 K | 84 K | typical, 27 C | extracted |
| Emitter current of an array unit over 8 mismatch samples (project row) | at most 42 mA | 19.4 mA | typical, 27 C | extracted |
| Emitter current a finger of an array unit at 0.5 A, unpowered and powered, -40, 27 and 125 C (project rows) | at most 3 mA | 1.89 mA | fast, 125 C | extracted |
| The same over 8 mismatch samples, both conditions (project rows) | at most 3 mA | 1.94 mA | typical, 27 C | extracted |
| Whole-pulse peak at 0.5 A, unpowered rail, -40, 27 and 125 C (project rows) | at most 4.5 V and 3.6 V | 3.14 V | slow, -40 C | extracted |
| The same on a rail powered at 1.32 V (project rows) | at most 4.5 V and 3.6 V | 3.26 V | slow, -40 C | extracted |
| Whole-pulse peak with 10 to 100 ns edges, unpowered (project rows) | at most 4.5 V and 3.6 V | 3.15 V | slow, -40 C, 100 ns | extracted |
| The same on a rail powered at 1.32 V (project rows) | at most 4.5 V and 3.6 V | 3.37 V | slow, -40 C, 10 ns | extracted |
| Clamp current from 1 us after those pulses, both conditions (project rows) | at most 1 uA | 1.14 nA | slow, 125 C, 10 ns | extracted |
| Clamp current from 1 us after a supply step from 1.08 to 1.32 V in 1 ns and in 10 ns, -40, 27 and 125 C (project rows) | at most 1 uA | 0.27 nA | slow, 125 C | extracted |
| Lowest rail from 10 ns of a -0.5 A pulse (project row) | at least -1.0 V | -0.96 V | slow | extracted |
| Clamp current 1 us after the negative pulse (project row) | at most 1 uA | 1.6 nA | slow | extracted |
| HBM network current at release, 1 and 4 kV, both polarities (project row) | at most 1 mA | 0.012 mA | slow, 27 C, -4 kV | extracted |
| Clamp current 1 us after an HBM release, same levels (project row) | at most 1 uA | 11.5 nA | slow, 27 C, -1 kV | extracted |
| Self-heating in a 1 kV HBM event, both polarities (project row) | at most 100 K | 74 K | slow, 27 C, +1 kV | extracted |
| Self-heating in a 4 kV HBM event, both polarities (project row) | at most 100 K | 362 K, missed | slow, 27 C, +4 kV | extracted |
| Clamp current 1 us after any pulse of the TLP ladder, 0.1 mA to 2 A (project row) | at most 1 uA | 1.31 nA | slow | extracted |
| Capacitance from VDDC to B2 of the drive cell, the fast path (project row) | at least 1.5 pF | 1.82 pF | fast | extracted |
| Rail at 0.5 A, model against transistors, at the corner's temperature | at most 10 % | 1.26 % | fast | model |
| The model's 1 mA threshold at 27 C (project row) | at most 2.6 V | 2.438 V | slow | model |
| The model's 1 mA threshold at 125 C (project row) | at least 1.45 V | 1.880 V | fast | model |
| The model's standby at 1.32 V, 125 C (project row) | at most 100 nA | 60.2 nA | fast | model |
| Rail in a -0.5 A pulse, model against transistors (project row) | at most 10 % | 0.71 % | slow | model |
| Leakage at 1.32 V, 125 C (stretch) | at most 20 nA | 60.7 nA, missed | fast, 125 C | extracted |
| Rail at 1 A (stretch) | at most 4 V | 3.82 V | slow, 27 C | extracted |
| The model against transistors at -40, 27 and 125 C, one card a corner: rail at 0.5 A (project rows) | at most 10 % | 0.93, 0.80, 1.26 % | every corner | model |
| The same: 1 mA threshold (project rows) | at most 2 % | 0.82, 0.37, 1.10 % | every corner | model |
| The same: standby current over 1.08 to 1.32 V (project rows) | at most 10 % | 0.76, 5.79, 0.96 % | every corner | model |
| Compiled model against its fitted equations at -40, 27 and 125 C: rail, threshold, standby (project rows) | at most 20 mV, 20 mV, 5 % | 0.149 mV, 0.32 mV, 0.0085 % | every corner | model |

The leakage bench also prints the split of the supply current from the same transient, by leaf, because Magic renumbers a drawn leaf's MOS and resistors. At the fast corner and 125 C the detector draws 38.7 nA (nearly all of it through the string), the trigger 4.95 nA, the array's collectors 13.5 nA and the reverse diode 3.5 nA.

Every kit device is inside the range that the kit qualifies. The array is 28 units of npn13G2 Nx = 10, each with 28 Ohm of rppd ballast, where it was 20 units of Nx = 14, and the keeper is two 0.15/10 um devices in series where it was one of 0.15/20 um. `make rules` reads every committed netlist and counts 27 device lines, none out of range. The layout script draws the array from its unit count and types the benches' device lists into `netlist/katydid_devices.spice`, and a bench's figures fail when a list in the deck that it ran disagrees with the array that it simulated. A unit now carries at most 1.94 mA an emitter at 0.5 A in either condition, inside the card's 3 mA.

The fast path sets the whole-pulse peak at the specification's 2 ns edge: CF, 2 pF from the rail to the array's bases, turns the array on from the edge itself, on a powered rail as on an unpowered one. Slower edges rise under CF's threshold, and on a powered rail they left the peak at 4.15 V at a 20 ns rise (slow corner, -40 C, `signoff sim` of the edge-rate bench before CB, extracted leaves). The trigger therefore has CB, 0.3 pF from the rail to BASE, which Q1 multiplies into the array's bases, and the edge-rate bench now holds the powered peak at most 3.37 V and the unpowered one at most 3.15 V over rise times of 10 to 100 ns at every corner and temperature. CB is bounded by the power-up step at the hot crossing, where the clamp now lets go at 902 ns against the 1 us that the row allows. The datasheet's sections Discharge on a powered rail, Discharge over edge rates and Supply steps give the figures.

The same run characterises the clamp as ESD engineers read it, with reported figures that have no bound. The TLP ladder (100 ns from 50 Ohm, 0.12 mA to 2 A) puts the quasi-static rail at 1.61 to 1.87 V at 1 mA and the on-resistance at 1.32 to 1.49 Ohm, and the hottest array device rises 100 K at 0.75 to 0.88 A. Under 5 ns pulses with 200 ps edges the array carries half the line current 19 to 29 ps after the start into the bare macro, by its own avalanche and the fast path, and with CB the trigger's Q1 takes over after 0.19 to 0.63 ns, where it took 1.6 to 3.5 ns in the CI run on e9a0937. The macro still has no CDM rating. The datasheet's sections Transmission-line pulse and Fast edges give the tables and the plot.

The whole macro has a configuration of its own, `signoff/katydid_macro.toml`, which lists only the top cell `katydid` with its GDS, LEF and Verilog. In the same CI run it passed the kit's DRC with no violation, matched the hand-written leaves in LVS, passed the LEF check, and held the rail at 3.14 V (slow corner, -40 C) at most from 10 ns of a 0.5 A pulse on its own extraction, against the project's 3.5 V bound. `signoff/katydid_array.toml` checks each drawn leaf on its own (DRC and LVS clean, all six) and holds the array's collector at 1.37 to 1.64 V with 0.5 A forced into it, against 1.85 V. The layout script's own rule check (`make rules`) counts no LU.b and no wide-metal spacing violation on the whole macro.

The planted faults are caught in the same run: `string_two_junctions`, a shorted junction drawn and written alike, by the 125 C leakage (250 to 763 nA) and, as `string_two_junctions_model`, by the fitted model's own standby current at 125 C (250 to 820 nA against 100 nA), `fast_path_on_vss`, the fast-path capacitor's upper plate on VSSC in the layout and the schematic alike, by the drive cell's coupling from the rail into B2 (0.011 pF against the 1.5 pF row), `rdet_in_kilohms`, R_det written a thousand times too small in the detector's schematic, by the detector's LVS, `layout_bleed_via` by the drive cell's LVS, `pin_wrong_metal`, VDD's pin on TopMetal1, by the LEF check, `reverse_diode_open` by the whole macro's LVS, and `model_temperature_inverted`, the model's temperature ratio written upside down, by the model's threshold row at 125 C. With CB in place the slipped fast path raises the powered peak only to 3.54 V, under the 3.6 V rows (`signoff sim` of the discharge bench on the patched copy, slow corner, -40 C), which is why its fault is aimed at the coupling.

One project row is open in `signoff/pending`: the 4 kV HBM event heats the array far past the 100 K bound, so the macro is rated 1 kV. The datasheet, `doc/datasheet.md`, explains the operation, the layout, the behavioural model and its records, and shows the main curves, and `doc/failures.md` records every design failure met on the way.

That CI run ended in `SIGNOFF OPEN` for `katydid`, with that row as the only open one, and in `SIGNOFF PASS` for `katydid_array` and `katydid_macro`. From the clone to the last verdict it took 22 minutes 33 seconds of wall time on eight cores, 14 minutes 46 seconds of it in the spec stage of `katydid` and 5 minutes 4 seconds in its faults stage. That is inside the 30 minutes that CI aims at but over 20, and most of the spec stage's CPU time goes to the edge-rate bench's 54 runs and the held-source bench's 60. The run before it, on commit c010069, took 31 minutes and failed in the faults stage, which the design failures describe, and both benches were made cheaper after it. The CI run on commit 3735c23 (2026-12-25), after the power-up bench's fix, ended with the same three verdicts and the same open row in 27 minutes 10 seconds, 17 minutes 51 seconds of it in the spec stage and 6 minutes 22 seconds in the faults stage.

## Tools and commands

The project needs ngspice 45, OpenVAF, KLayout 0.30 with the kit's PCell library, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and the klayout module (`requirements.txt`), and `signoff`. `signoff` runs the benches at every corner, holds each figure to the specification, checks the drawn leaves, plants the faults listed in the configuration, and ends with one verdict line. The datasheet plots also need matplotlib.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, draws the macro, runs every bench at every corner (about 15 minutes on eight cores, the spec stage of the CI run) and prints the table of rows; it fails when a row misses that `signoff/pending` does not list |
| `make test` | runs the pytest tests, the rule check on the whole macro, puts together the macro's own extraction, then runs `signoff run` on each configuration in `signoff/` |
| `make layout` | draws every leaf, the array and the top cell `katydid` into `build/gds/`, and types out the generated netlists, the LEF and the Verilog module under `build/generated/` |
| `make views` | copies the generated views over the committed ones after a change to the layout (CI checks that they are equal) |
| `make macro-netlist` | extracts the leaves that Magic reads (`signoff extract`) and puts the macro's own extraction together in `build/extracted/katydid.spice` |
| `make rules` | measures LU.b and the wide-metal spacing on the whole macro, and holds every kit device of the committed netlists to the range that the kit qualifies |
| `make density` | runs the kit's DRC deck with its density rules on the whole macro and prints the densities, outside CI |
| `make compare` | runs the threshold, discharge and power-up benches at every corner on the leaves' schematics and on their extractions and prints what extraction moves, outside CI |
| `make layout-plots` | redraws `doc/array.png` and `doc/macro.png` from the drawn layout |
| `make sizing` | sweeps the kit's devices and prints the sizes that the netlists use |
| `make model` | compiles `model/katydid.va` with OpenVAF into `build/model/` |
| `make records` | fits the model at each corner and runs it to 2 A and from -40 to 125 C in 5 K steps (about 8 minutes) |
| `make leakage-temp` | runs the leakage bench from -40 to 125 C at 1.32 V at each corner |
| `make crossings` | runs the threshold, leakage, power-up, discharge, stability and negative benches at the hot, cold and fast low-supply crossings of the locked corners (`signoff/crossings/katydid.toml`), outside CI |
| `make plots` | redraws the datasheet plots from the last `signoff run`, `make records` and `make leakage-temp` |

CI runs `.ci/run`, which checks for the tools above and runs `make test`.

## Files

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a file: `katydid` (top level) and the hand-written leaves `katydid_detector`, `katydid_trigger`, `katydid_outdiode`, `katydid_reverse`, `katydid_unit` and `katydid_drive`; generated by the layout script, `katydid_array` and `katydid_metal` (the drawn metal), `katydid_lvs` (the macro's plain connectivity), `katydid_devices` (the array's device lists for the benches) and `extracted/katydid_reverse` (the reverse diode's own extraction) |
| `lef/`, `verilog/` | the macro's abstract and black-box module, generated by the layout script |
| `layout/` | `build.py`, which draws the macro with the helpers of `drawing.py` and `wiring.py` (the metal's capacitance) and one module a part (`katydid_array.py` for the clamp array, `katydid_sense.py` for the sense leaves, `katydid_top.py` for the top cell, its routes, LEF and Verilog), the plot script, the rule check and the density report |
| `benches/` | ngspice decks: threshold, leakage, discharge (unpowered and powered), negative discharge, human-body model, fast edge, edge rates, power-up, supply steps (glitch), stability scan, held source, holding branch, the array alone, and the drawn macro's own row |
| `model/` | the Verilog-A model of the macro |
| `python/katydid/` | raw-file reader, the bench figures, the loop-gain scan, sizing, the model bench and its fit, the TLP ladder, the device range check |
| `python/` | the benches' entry points, the range check's entry point, the model records and the extraction comparison |
| `signoff/` | the three configurations (`katydid` for the rows, `katydid_array` for the drawn leaves and the array, `katydid_macro` for the whole drawn macro), the locked limits, the pending list, and under `crossings/` the macro's configuration with the crossings of the corners, for `make crossings` |
| `tests/` | pytest tests, `cases/` with the generators of synthetic inputs, `faults/` with the planted faults |
| `doc/` | datasheet, design review, design failures, plots |
