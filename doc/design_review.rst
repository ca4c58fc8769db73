Design review
=============

Before design work the plan was checked against the requirements alone, later once more from the plan and the specification, then the landed first cut was read as a designer would and the revised plan checked again, then the landed clamp was run through events that the specification does not name and the plan for them checked once more, and last the drawn and characterised macro was read against the kit's device rules and the plan for the fast path and the kit's ranges checked again. Each case below was found by working a concrete example through the plan or the first cut. The last column names the bench, row or run that covers it, and says where that is not built yet. Its figures come from the sign-off run of the CI run on commit 800de52 (2026-12-24) with the array cells extracted and the other leaves schematic, unless it names another run. The CI run on commit 558b870, with every leaf drawn, meets the same rows. The figures of rows 38 to 49 in the failing-case column come from the review's scratch runs on copies of the CI run folders of commit 92fa4a8, and rows 50 to 61 from the reviews of the integration and the edge rates. The figures in the fix and last columns of rows 38 to 61 come from the CI run that the README names, unless they name another run, and row 62's from the power-up run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The thermal resistance of an Nx = 1 emitter (11,350 K/W) was taken as the Nx = 4 value. With 48 to 64 small emitters at 0.5 A each would run far past the card's current and heat by 220 to 370 K, and avalanche in the hot devices would then bias the array by itself.
     - serious
     - Array of 20 npn13G2, 25 mA a device, now at Nx = 14 with emitter ballast (see the design failures). Project rows hold the largest thermal-node rise to 100 K at 27 C, nominal and over mismatch.
     - discharge bench, figure ``tj_rise_k`` (65 K worst, slow corner; 93 K over 8 mismatch samples) and the discharge rows
   * - 2
     - A 4/1 um driver gives about 46 uA, not 200 uA, and widening it breaks the 125 C leakage. The plan's own operating point left MP with no drain voltage.
     - serious
     - Driver sized for the few microamperes that Q1 needs (1/1 um in the first cut, see the design failures). The discharge bench prints GATE and DRIVE at 90 ns.
     - discharge bench, figures ``gate_v`` and ``drive_v``; discharge rows at every corner
   * - 3
     - At 27 C and the slow corner a strong keeper and a low Rb1 put the 1 mA point at 2.85 to 3.05 V.
     - serious
     - MN 0.15/20 um, Rb1 1 MOhm of rhigh, and since finding 14 the 330 Ohm B2 bleed.
     - threshold bench at the slow corner and 27 C (2.341 V against 2.6 V)
   * - 4
     - The clamping loop with the 100 pF and 50 Ohm load has three poles within a decade and would ring.
     - serious
     - The stability bench breaks the loop at BASE and at B2 and scans the operating point (findings 11, 12 and 16).
     - stability row (63.9 degrees worst, fast corner); discharge waveform in the datasheet
   * - 5
     - rhigh falls to about 0.6 of typical at bcs and 125 C, so a 1 MOhm R_det brings the 125 C leakage to 96 to 98 nA.
     - moderate
     - R_det of 3.0 MOhm typical (940 um) and MP of 1/1 um in the first cut, 85.9 nA at the fast corner with the revised array. The keeper's gate current, about 20 nA, was missing from the budget, and it went when the keeper's gate moved to TAP (finding 28): 64.7 nA now.
     - leakage rows at every corner
   * - 6
     - With a 1.2 us run the recovery window (1 to 2 us after the pulse) passes the run's end, and an ngspice measure would stop silently at the last point.
     - moderate
     - Runs of 2.2 us. The measurement fails when a window passes the run's end.
     - recovery row; test ``test_window_past_run_end_fails``
   * - 7
     - MP's gate capacitance keeps it partly on for a few R_det·C_GATE after a power-up step or after the pulse, so the clamp conducts briefly.
     - moderate
     - Operation text corrected. The rows' windows start 1 us after the event.
     - powerup and recovery rows (2.0 nA and 0.28 nA worst)
   * - 8
     - The locked corners are not the threshold extremes: resistors move against the transistors.
     - moderate
     - Crossings run outside CI on the revised clamp (below). No row was missed there.
     - crossing runs of the threshold, stability, discharge and leakage benches, recorded below
   * - 9
     - 48 to 64 Nx = 1 cells make a row 320 to 430 um long.
     - moderate
     - Two columns of ten units on either side of the B2 spine, now Nx = 14 with ballast.
     - the drawn array, 76.3 x 130.1 um with its tie ring (``make layout``)
   * - 10
     - The planned fault array_half_open could not be caught, and an open-base npn13G2 conducts at 1.32 V and 125 C.
     - moderate
     - Fault replaced by rdet_in_kilohms, which writes R_det a thousand times too small. Rb2 holds B2, now at 330 Ohm.
     - fault ``rdet_in_kilohms``, caught by the drawn detector's LVS since the detector is drawn (before that by ``threshold_cold`` at 2.915 V and by the model's ``model_threshold_cold`` at 2.988 V)
   * - 11
     - Between the 1 mA point and the snap the trigger loop had 11 to 20 dB of gain at BASE, flat to 10 MHz, and crossed unity past the rail's 32 MHz pole with margins down to -58 degrees. A held 2.70 V source made the clamp oscillate at 77 MHz. A gear run with 2 ns steps looked quiet.
     - serious
     - The stiffer B2 bleed (330 Ohm) and the 20 Ohm emitter ballast of each unit. Capacitance at BASE was tried and dropped because it delays the turn-on (design failures, attempts 1 and 2).
     - stability bench, locked row ``stability`` (75 degrees worst, fast corner); held-source row ``hold_swing`` with trapezoidal integration and 10 ps steps
   * - 12
     - The stability bench held the clamp at 0.5 A, where the trigger is idle, so the row had no figure while the loop was unstable elsewhere.
     - moderate
     - The bench scans the 50 Ohm source from below the onset through the trigger branch in 25 mV steps and on to 0.5 A in 15 % steps.
     - stability bench, 50 to 53 points a corner
   * - 13
     - ``make`` ended in an error because the stability bench printed no figure.
     - moderate
     - Goes with finding 11. ``make`` runs every bench at one corner and prints its table.
     - ``make`` on a clean clone
   * - 14
     - The threshold window was lopsided, 530 mV of margin hot and 50 mV cold, and the cold side had no mismatch run.
     - moderate
     - The larger Q1 and stiffer bleed take the first milliampere in Q1 itself, which lowers the overdrive that MP needs. The cold threshold fell to 2.473 V and the hot one to 1.891 V, and with the standby work since to 2.341 V and 1.805 V.
     - ``threshold_cold``, and the project row ``threshold_cold_mismatch`` (20 samples, slow corner, 27 C)
   * - 15
     - Nothing stated the largest collector voltage, current and power per device that the pulse asks of the array.
     - moderate
     - The discharge bench prints ``vce_max_v``, ``ie_max_ma`` and ``mp_gox_max_v``.
     - discharge bench figures; project rows ``sharing_ie`` and ``sharing_tj_rise``
   * - 16
     - Past the snap the curve falls steeply and the avalanche feedback is faster than the rail, so the clamp relaxed between its branches (0.94 V swing with a 3.5 V source). A margin at BASE cannot see it.
     - serious
     - The stiffer bleed moves the snap to about 120 mA, where the fold is shallow, and the emitter ballast outweighs what is left of it. The margin at B2 is printed too. It stayed near 37 degrees on the trigger branch until Q1 grew to Nx = 8, whose own collector-base path from the rail into BASE lifts it (see the design failures).
     - project rows ``hold_swing`` (20 levels at 27 and 125 C, every corner, 5.0 mV worst) and ``b2_margin`` (52.5 degrees worst, typical corner)
   * - 17
     - One drawn array leaf puts all 20 emitters on one extracted node, so no simulated device sees its own strap.
     - serious
     - The array is drawn as 20 ``katydid_unit`` cells and one ``katydid_drive`` cell, and the layout script types out the parent with each strap and bus segment as a resistor from the drawn widths. The macro's rows run on the extracted leaves.
     - ``signoff/katydid_array.toml`` (DRC, LVS, extraction of both leaves and the row ``array_collector``); ``sharing_ie`` and ``sharing_tj_rise`` over 8 mismatch samples with the drawn straps
   * - 18
     - The rail at 0.5 A sits on the holding branch, which no single function of the rail voltage gives together with the trigger branch.
     - serious
     - The Verilog-A model has an inner base node with its bleed, an avalanche feed and a charge, fitted from the macro's DC characteristic through 50 Ohm, which gives every point one answer. Since the standby fix it also has the keeper and the gates' tunnelling (see the design failures).
     - model bench, locked row ``model_agreement`` (0.99 % worst, typical corner) and the project row ``model_threshold_cold`` (2.392 V at the slow corner and 27 C)
   * - 19
     - Neighbouring units were said to heat each other by 60 to 70 K.
     - wrong for this pulse
     - Heat spreads about 3 um in 100 ns, so a neighbour 9.9 um away adds well under 1 K. No change.
     - none needed
   * - 20
     - The card states 1.6 V as the largest collector-emitter voltage and was fitted up to 2.0 V, while the first cut triggered at 2.44 to 2.51 V and held at 2.0 to 2.3 V.
     - moderate
     - The discharge bench prints the largest VCE (3.77 V, slow corner, 27 C), the datasheet states the extrapolation, and a project row holds the fired clamp's lowest voltage at 125 C above 1.6 V.
     - discharge bench figure ``vce_max_v``; project row ``holding_min`` (1.805 V worst, fast corner)
   * - 21
     - A negative discharge had no designed path. The card puts 300 + 100·Nx Ohm behind each npn13G2's substrate node, about 85 Ohm for the array, so -0.5 A from 50 Ohm pulled VDD past -4.3 V within 2.8 ns and the run stopped at Q1.
     - serious
     - Reverse diode leaf ``katydid_reverse``, the kit's ``diodevss_2kv`` with VDD and PAD on VDD.
     - negative bench, project rows ``negative_rail`` (at least -1.0 V) and ``negative_recovery`` at every corner; fault ``reverse_diode_open``, caught by the whole macro's LVS since the leaf is drawn
   * - 22
     - On a powered rail GATE starts near VDD, MP's overdrive during the edge is about 1.3 V smaller, and the rail peaks near 4.3 V in the first 3 ns against about 3.5 V unpowered. The specification's window starts at 10 ns and never sees it.
     - moderate
     - The discharge bench runs a powered condition beside the unpowered one and prints the whole-pulse peak of both. Project rows bound both by 4.5 V, 10 % under the thin oxide's transient breakdown. A MIM capacitor at GATE was tried and not kept (see the design failures).
     - project rows ``rail_peak`` and ``rail_peak_powered`` at every corner and at -40, 27 and 125 C
   * - 23
     - The datasheet said the kit has no P+/N-well diode that can be simulated, but its ESD library models ``diodevdd_2kv`` and ``diodevdd_4kv``.
     - moderate
     - The datasheet now gives the reason for the npn13G2 array as the kit having no SCR model and no device that clamps the positive polarity by itself.
     - datasheet text
   * - 24
     - A larger R_det fails the power-up step at the hot crossing (ff MOS, bcs HBT, wcs resistors, 125 C), because R_det's body is most of GATE's load and GATE's time constant grows with the square of R_det.
     - serious
     - R_det grew from 940 to 1700 um, not to twice its length, and GATE carries 8 fF of estimated wiring until it is drawn. The power-up bench runs the step a second time with the resistors at their worst-case sheet, which at the fast corner is the hot crossing, and prints when the clamp current falls below 1 uA.
     - project row ``powerup_step_hot_crossing`` (5.2 nA at 1 us, released at 873 ns, fast corner with worst-case resistors); figures ``step_release_ns`` and ``step_wcs_release_ns`` at every corner
   * - 25
     - Two stacked 1/1 um MP devices act as one 1/2 um device. Alone, the stack moves the cold threshold over 2.6 V at the cold crossing and lifts the powered peak to 5.0 V.
     - serious
     - MP is a stack of four 1.3/0.3 um devices, which drives about as much as the landed 1/1 um device, and MN's gate moved to TAP, so the cold threshold fell to 2.341 V and the powered peak stays at 4.33 V. Two stacked 1/1 um devices lifted the powered peak to 5.23 V and were dropped (see the design failures). Since the fast path (finding 43) MP is eleven 1.3/0.2 um devices.
     - ``threshold_cold`` and its mismatch row (2.349 V worst); ``rail_peak_powered`` (4.33 V worst, slow corner, -40 C)
   * - 26
     - An HBM event measured for 800 ns still carries milliamperes and leaves both capacitors at the trigger level, so its recovery cannot be read behind a supply that cannot sink.
     - serious
     - The HBM bench releases the network at 2 us, when its current is below 1 mA, holds the rail at 1.32 V with a supply that can sink, and reads the recovery from 1 to 2 us after the release. It keeps the 10 ps grid through the edge.
     - HBM bench, project rows ``hbm_release`` and ``hbm_recovery`` at 1 and 4 kV in both polarities, every corner
   * - 27
     - The 4 kV event lies outside the models: 2.44 A is about 8.7 mA an emitter and the hottest device rises about 340 K. The array meets the 100 K bound only to about 1.3 kV.
     - moderate
     - The datasheet rates the macro at 1 kV with its criterion and calls the 4 kV figures extrapolations. The 4 kV thermal row stays as a listed miss. One ``diodevss_2kv`` covers the negative polarity at the rated level.
     - project rows ``hbm_tj_rise_1kv`` (met) and ``hbm_tj_rise_4kv`` (listed in the pending list); datasheet
   * - 28
     - The standby levers cannot reach 50 nA. All three together within the power-up row give about 57 nA, about 61 nA with the reverse diode.
     - moderate
     - The project row is at most 65 nA. MN's gate on TAP removed its 19 nA of tunnelling, the driver stack and the longer R_det did the rest, and the fast corner gives 64.7 nA (38.7 nA in the string, 10.0 nA in MP, 12.4 nA in the array, 3.5 nA in the reverse diode). Putting part of R_det below GATE gave 63.0 nA but broke the model's string law and the planted fault, so it was not kept (see the design failures).
     - project row ``leakage_standby``; the leakage bench's split figures at every run
   * - 29
     - Magic cannot extract the whole macro, because signoff refuses any cell whose flattened schematic holds a kit ESD device.
     - moderate
     - The reverse diode leaf and the top cell sign off on their own extractions. The leaf's is the kit's device with its metal's capacitance (``netlist/extracted/katydid_reverse.spice``, typed out by the layout script), and the macro's is put together by ``make macro-netlist`` from Magic's extractions of the other leaves, that netlist, and the generated array and top-cell metal. signoff holds both against the schematic and against half of Magic's capacitance.
     - ``signoff/katydid_macro.toml`` checks ``pex`` and ``lvs`` and its row ``macro_rail``; ``katydid_reverse`` in ``signoff/katydid.toml``
   * - 30
     - The powered peak is set by DRIVE's slew, not by GATE. Both conditions fire within the 2 ns edge with DRIVE at the same level, and the powered rail is simply higher by then, so a capacitor at GATE gained little.
     - moderate
     - The discharge bench prints the firing time (the array carrying half the pulse current) and the rail and DRIVE at that moment, in both conditions, and the datasheet's powered-rail section gives the cause from them.
     - discharge bench figures ``fire_ns``, ``rail_at_fire_v``, ``drive_at_fire_v`` and their ``powered_`` twins; whole-pulse peak rows
   * - 31
     - The 125 C leakage rose with the reverse diode, and its split by ammeters in each leaf's supply pin showed MN's gate tunnelling as the second share.
     - moderate
     - The standby work (finding 28) took the tunnelling out. The leakage bench prints the split by leaf from the same transient, since a drawn leaf's MOS are renumbered by Magic.
     - the leakage bench's split figures; project row ``leakage_standby``
   * - 32
     - The negative bench was suspected of running at a loose reltol so that the planted open diode would run through.
     - checked, no fault
     - none. The bench still runs at reltol 3e-3, which the review's reruns at 1e-4 matched to the printed digit with the sense leaves as schematics; it was not rerun at 1e-4 on the drawn macro. The open diode is now caught by the whole macro's LVS.
     - negative rows
   * - 33
     - The held-out 2 kV HBM event completes in both polarities at every corner, with the positive rise over the 100 K bound, so the 1 kV rating stands.
     - checked
     - none. On the drawn macro the -4 kV event needed a charge tolerance of 0.1 fC to finish (see the design failures).
     - HBM rows; the pending 4 kV row
   * - 34
     - The planned model fault was never caught, because a slip in the Verilog-A file tripped the bench's own check of the compiled model and crashed it before any figure was printed.
     - serious
     - The compiled-against-equations gaps are printed figures with project rows, the bench prints every figure before it judges any, and the planted slip inverts the temperature ratio, which stays finite.
     - rows ``model_compiled_rail``, ``model_compiled_threshold``, ``model_compiled_standby``; fault ``model_temperature_inverted``
   * - 35
     - A TLP ladder of 100 ns pulses has no snap to measure, because GATE's time constant keeps MP on through every pulse, so the points lie on the driven characteristic.
     - serious
     - The TLP bench is the pulsed I-V from about 0.1 mA to 2 A and prints the rail at 1 and 10 mA, the on-resistance, the current at a 100 K rise and the release current; the trigger and holding voltages stay with the DC benches, and the datasheet plots both curves together.
     - TLP bench figures and its release row; the measurement tests
   * - 36
     - One card per corner cannot hold the rail over temperature, because the conducting branch had no temperature law.
     - serious
     - The conducting branch has laws of its own, and the model bench fits one card per corner from sweeps at -40, 27 and 125 C and prints its figures at all three.
     - rows ``model_threshold_m40``, ``model_threshold_27``, ``model_threshold_125``, ``model_rail_m40``, ``model_rail_27`` and ``model_rail_125`` at every corner; the model bench figures at the three temperatures
   * - 37
     - Into the bare macro a 200 ps edge turns the array on through its own collector-base coupling before the trigger acts, so one turn-on time would mix the two paths.
     - minor
     - The fast-edge bench prints the edge-coupled time (the array carrying half the line current) and the trigger's time (Q1's emitter current reaching half its settled value) apart.
     - fast-edge bench figures ``half_current_ps`` and ``trigger_ps``
   * - 38
     - Every array unit is an npn13G2 of Nx = 14, while the kit qualifies Nx = 1 to 10 (the PCell's range and the hbt check of its xschem rules). KLayout, Magic, LVS and DRC all pass it, so every array figure extrapolates the card's geometry scaling.
     - serious
     - 28 units of Nx = 10, each with 28 Ohm of rppd (10/0.8 um) in its emitter, so the 280 emitters and the array's 1 Ohm of ballast stay. The layout script draws the array from its unit count, 14 units in each column with the drive cell in the middle, and a range check of the project's own reads every committed netlist. 26 units saved 0.9 nA but rose 69.0 K against 64.0 K (slow, 27 C), so the count stayed at 28.
     - the range check in ``make rules`` (27 devices, none out of range) and its cases; ``leakage_standby`` (60.7 nA, fast), ``tj_rise`` (64.0 K, slow), ``sharing_tj_rise`` (83.9 K over mismatch)
   * - 39
     - The keeper MN is an sg13_lv_nmos of 0.15/20 um, over the kit's 10 um length.
     - serious
     - Two 0.15/10 um devices in series on TAP, drawn on one diffusion in the trigger leaf. Operating points at the fast corner and 125 C give 85.2 against 89.1 nA at V_GS = 0.35 V and V_DS = 1.32 V, and the thresholds stay at 1.862 and 2.429 V.
     - the range check; ``threshold_hot``, ``threshold_cold``, ``threshold_cold_mismatch``, ``leakage_standby``
   * - 40
     - No circuit fault is caught through the model any more. Since the detector was drawn, the R_det slip is caught by the detector's LVS and the model's own fault by its temperature rows.
     - moderate
     - The model's own 1 mA threshold at 125 C and the fast corner is a row at 1.45 V (1.880 V), but a shorted string junction leaves it at 1.672 V on the transistors and on the model alike (``signoff sim`` of the model bench on a patched copy), so that row cannot see it. The second entry for ``string_two_junctions`` is aimed at a row that holds the model's own standby current at 1.32 V and 125 C under the specification's 100 nA, which the fault moves from 60 to 820 nA at the fast corner.
     - rows ``model_threshold_hot`` and ``model_standby_hot``; fault ``string_two_junctions_model``
   * - 41
     - The discharge bench's largest collector-emitter voltage reads above the rail in most runs, because it is derived from each device's power, which charge and avalanche currents upset on the edge.
     - minor
     - Taken from each device's own collector and emitter nodes, which the generated device list names (a unit's npn13G2 emits into EI, above its ballast, and Q1 into B2).
     - discharge bench figures ``vce_max_v`` and ``powered_vce_max_v``
   * - 42
     - The model's standby current at 125 C is a third low at the slow and typical corners (26.7 against 39.8 nA and 33.4 against 49.0 nA), because one lumped law carries the string, MP, the array's substrate junctions and the diode.
     - moderate
     - One law each, fitted by the model bench from its own split at -40, 27 and 125 C, with TAP as a node of the model, because the keeper's gate current on TAP is a third of the detector's standby current at 27 C.
     - rows ``model_standby_m40``, ``model_standby_27`` and ``model_standby_125`` (at most 0.76, 5.8 and 0.96 % against 10 %)
   * - 43
     - The powered whole-pulse peak held with 36 mV to spare (4.46 V, slow corner, 27 C), set by DRIVE's slew through MP, so MP could not give up drive for standby current and the in-range array could not be paid for.
     - serious
     - A 2 pF cmim from VDDC to B2 over the drive row drives the array from the edge. Rb2 needs 2.7 mA, so it fires the array only above about 1.35 V/ns, and the glitch bench holds the clamp current after supply steps inside the range. MP then became eleven 1.3/0.2 um devices in series, about half the off current.
     - rows ``rail_peak_fast_path`` and ``rail_peak_fast_path_powered`` (3.26 V worst, slow corner, -40 C), ``glitch_step_1ns`` and ``glitch_step_10ns``, ``leakage_standby``
   * - 44
     - The benches do not follow the array's unit count. Seven decks list the 20 units by name, the model's sweeps and the TLP ladder count them in Python, and the stability bench wires its own array, so with 28 units the recovery, step and ramp currents would read 71 % of the truth and the mismatch rows would skip 8 devices without failing.
     - serious
     - The layout script types the device lists, the terminal and thermal nodes and a ``katydid_units`` subcircuit into ``netlist/katydid_devices.spice`` from the unit count. Every deck includes it, the model's sweeps and the TLP ladder read it, and the stability bench wires its array from it. Each deck bench's figures fail when a list in the deck as run disagrees with the ``katydid_array`` that it simulated, and the command benches fail when the committed list disagrees with the committed array.
     - every bench that reads array devices; ``tests/test_devices.py``; the ``[[rebuilt]]`` entry of the list
   * - 45
     - The fast path's slip is not caught by the 4.5 V rows. With the capacitor's upper plate on VSS the powered peak is 4.35 V, below the 4.46 V that the clamp gave without any capacitor.
     - serious
     - A project row holds the whole-pulse peak at most 3.6 V in both conditions at every corner and at -40, 27 and 125 C, and the planted fault ``fast_path_on_vss`` puts the upper plate on VSSC in the layout script and the schematic alike.
     - ``rail_peak_fast_path_powered`` catches ``fast_path_on_vss``
   * - 46
     - Units of Nx = 10 would run past the card's 3 mA a finger at the edge (29.8 mA unpowered and 46.5 mA powered, 26 units, slow, 27 C), and the landed Nx = 14 units already carried 53.8 mA powered, while the sharing row reads only the unpowered condition.
     - moderate
     - The fast path landed first. The discharge bench prints the largest emitter current of a unit over its emitters in both conditions, and rows hold it at 3 mA a finger at every corner and temperature and over the mismatch samples. The 42 mA row stays.
     - rows ``finger_current``, ``finger_current_powered`` and their mismatch twins (1.94 mA a finger at most, typical, 27 C, over mismatch); ``sharing_ie`` (19.4 mA)
   * - 47
     - Neither unit count clears both rows with margin. 26 units cost 0.21 nA but rise 68.3 K against 64.7 K (slow, 27 C), about 98 K over mismatch, and 28 units rise 63.3 K but cost 1.1 nA, 65.8 nA in all.
     - moderate
     - 28 units, paid for by MP's trade. The macro draws 60.7 nA at 1.32 V, 125 C and the fast corner, and the hottest unit rises 64.0 K (slow, 27 C) and 83.9 K over mismatch.
     - ``leakage_standby``, ``tj_rise``, ``sharing_tj_rise``
   * - 48
     - The held-out 2 kV HBM event on the drawn macro puts the negative rail at -1.035 V at every corner, past the -1.0 V at which the domain's own junctions would start to share the current, because the top cell's metal adds about 0.15 Ohm to the diode's path. The positive event rises 147 to 163 K.
     - checked
     - None: the macro is rated 1 kV, and the datasheet gives the negative rail at -1 and -4 kV.
     - HBM rows; the held-out case
   * - 49
     - The stretch row of 20 nA at 125 C is out of reach for this detector. The string alone draws 38.7 nA at the fast corner, its current falls only with a longer R_det, and GATE's time constant grows with the square of R_det's length, which already takes most of the power-up row's 1 us at the hot crossing.
     - checked
     - None: the row stays printed as missed with its best figure.
     - ``leakage_hot_stretch`` (60.7 nA, missed)
   * - 50
     - The macro is never powered in the kit's OpenROAD flow: with the platform's PDN the grid routes over it and leaves both pins unconnected, and with a macro grid the floorplan stops, because one VSS rectangle on TopMetal1 lies under the TopMetal2 obstruction.
     - serious
     - Pins that a TopMetal1 and TopMetal2 stripe grid reaches along their whole length. Not built yet.
     - not built yet
   * - 51
     - The flow's density fill enters the gaps of the shape-by-shape obstructions, and the kit's DRC finds fill too close to the npn13G2's TRANS marker inside the macro.
     - serious
     - Obstructions of a few rectangles per layer and the kit's no-fill markers over the macro. Not built yet.
     - not built yet
   * - 52
     - The macro has no Liberty view, so the flow warns and a chip's power analysis has no leakage for it.
     - minor
     - A Liberty view per corner with the two pins as pg_pin and the leakage power from the leakage bench. Not built yet.
     - not built yet
   * - 53
     - The 3.6 V whole-pulse peak held only at the 2 ns edge. With slower edges the powered peak rose to 4.15 V at a 20 ns rise (slow corner, -40 C, 28 units), because the rail then rises just under the fast path's 1.35 V/ns and GATE starts near VDD, so MP's stack charges DRIVE too slowly.
     - serious
     - An edge-rate bench of the same pulse at rise and fall times of 10, 20, 35, 50, 70 and 100 ns in both conditions, and a 0.3 pF cmim from the rail to BASE in the trigger leaf. Rb1 holds BASE with 1 MOhm, so a fraction of a microampere lifts it and Q1 multiplies it into B2, which covers the edges that the fast path leaves.
     - rows ``edge_rate_peak``, ``edge_rate_peak_powered``, ``edge_rate_peak_fast_path`` and ``edge_rate_peak_fast_path_powered`` (3.37 V worst, slow, 10 ns, -40 C)
   * - 54
     - The driver's strength was set by the stability scan's need for a unity crossing at BASE, not by a design figure.
     - minor
     - No change: the scan still finds its crossing, and with the edge capacitor the margins at BASE and B2 are at least 82.4 and 85.5 degrees.
     - ``stability``, ``b2_margin``
   * - 55
     - The glitch deck listed the 20 units by hand, an eighth place where the unit count was typed.
     - minor
     - It includes the generated device list, as every other deck does (finding 44).
     - the device-list check of the glitch bench's runs
   * - 56
     - Edges of 10, 20 and 50 ns alone do not find the worst edge once a fix moves it, because the worst edge is where the rail's slope falls just under the fast path's threshold, which a larger capacitor moves to slower edges.
     - serious
     - Six edges, from the fast path's threshold out to where the level path alone holds 3.6 V: 10, 20, 35, 50, 70 and 100 ns. With the capacitor into BASE the powered peak falls with the edge's length, and the worst is the 10 ns edge.
     - the edge-rate rows
   * - 57
     - A larger capacitor to B2 lowers the peak at the worst edge, and a small one into BASE does too, each with its own bound.
     - serious
     - Measured in the design failures: 6 and 8 pF to B2 left 3.58 and 3.48 V at 70 ns and cost 2,660 and 4,000 um2 of cmim, and 0.5, 0.4 and 0.3 pF into BASE gave 3.23, 3.25 and 3.29 V, bounded by the power-up step at the hot crossing. The 0.3 pF was drawn.
     - the edge-rate rows; ``powerup_step_hot_crossing``
   * - 58
     - The glitch rows cannot bound a capacitor, because a 0.24 V step lifts a node by at most 0.24 V through any capacitor. What binds a capacitor into BASE is the power-up step at the hot crossing.
     - moderate
     - The power-up bench prints the release time and the peak clamp current during the step, and both are reported rows at the hot crossing.
     - ``powerup_release_hot_crossing`` (902 ns), ``powerup_peak_hot_crossing`` (1.18 mA), ``powerup_step_hot_crossing`` (0.089 nA)
   * - 59
     - The macro was over the plan's area budget, and 8 pF to B2 would add about 4,000 um2.
     - moderate
     - The budget is 25,000 um2. The macro is 109.44 x 217.45 um (23,798 um2), and the 0.3 pF into BASE sits above the driver in the trigger leaf, inside the sense column.
     - the macro's area figure ``katydid.area_um2``
   * - 60
     - The discharge post-processing fixes its windows for 2 ns edges, and the deck's hold supply steps up inside a slow edge's pulse.
     - minor
     - The edge-rate bench takes its windows and the hold supply's step from its edge: the peak from the pulse's start to the end of its fall, the hold supply 2 ns after the fall, the recovery from 1 to 2 us after it. Its breakpoint grid runs from the pulse's start to 5 ns past the end of the rise.
     - ``tests/test_edge_rate.py``; the edge-rate rows
   * - 61
     - The stability scan leaves out points whose return ratio shows positive feedback at low frequency, where no margin can be read, and the held-source bench's fixed levels only bracket them.
     - moderate
     - The stability bench computes each loop's return ratio at the sweep's lowest frequency as it scans, and where either shows positive feedback it ramps the source to that point's level and holds it in time. The post-processing checks that each held transient belongs to a point that it leaves out.
     - ``held_swing`` (2.2 mV at 4 points, slow corner, against 50 mV), ``held_points`` reported
   * - 62
     - After a reset dropped the save list, the ramp's peak was the devices' standby current at the run's end.
     - minor
     - The save list is given again, and the power-up figures fail a one-value vector.
     - ``powerup_ramp`` (1.59 nA, slow)

Crossing runs
-------------

The two tables below are kept as they were recorded on the landed clamp before the standby work, and the last table gives the crossings of the present netlists. Each block's shortest bench was run once outside CI at the crossings of the locked corners, on the revised clamp with the array cells extracted (``signoff sim`` with three extra corners, 2026-12-24). The detector and trigger are judged on the threshold and stability benches, the output diode and array on the discharge bench, and the macro on the leakage bench. The corner's supply enters only through the hold after the pulse and the leakage rows, which set 1.32 V themselves, so fast and hot at 1.08 V repeats the fast corner's figures (1.891 V, 63.9 degrees, 2.66 V at 125 C).

.. list-table::
   :header-rows: 1

   * - MOS, HBT, resistors and capacitors
     - Leakage at 1.32 V, 125 C
     - 1 mA threshold
     - Margin at BASE
     - Rail at 0.5 A
   * - ff, bcs, bcs (the fast corner)
     - 85.9 nA
     - 1.891 V at 125 C
     - 63.9 degrees, 125 C
     - 2.66 V at 125 C, 2.87 V at 27 C
   * - ff, bcs, wcs
     - 83.5 nA
     - 1.852 V at 125 C
     - 61.5 degrees, 125 C
     - 2.71 V at 125 C, 2.91 V at 27 C
   * - ss, wcs, wcs (the slow corner)
     - 44.8 nA
     - 2.473 V at 27 C, 2.817 V at -40 C
     - 86.6 degrees, -40 C
     - 3.05 V at 27 C, 3.15 V at -40 C
   * - ss, wcs, bcs
     - 1.43 nA at 27 C
     - 2.534 V at 27 C
     - 90.4 degrees, -40 C
     - 2.99 V at 27 C, 3.10 V at -40 C

The cold threshold is worst at the crossing, 2.534 V against 2.6 V, because faster resistors raise the string current. It is met, so no row was added.

The reverse diode and the powered condition were run at two of the crossings as well (``signoff sim`` with the extra corners, 2026-12-24, same netlists as the last CI run). The hot crossing is ff MOS, bcs HBT, wcs resistors and capacitors at 1.08 V, the cold crossing ss MOS, wcs HBT, bcs resistors and capacitors at 1.08 V. None misses a row, so no row was added.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Negative rail, -0.5 A
     - Leakage at 1.32 V, 125 C
     - Powered peak, -40 / 27 / 125 C
     - Unpowered peak, -40 / 27 / 125 C
   * - hot
     - -0.67 V
     - 86.9 nA
     - 4.13 / 4.14 / 4.00 V
     - 3.49 / 3.40 / 3.23 V
   * - cold
     - -0.89 V
     - 55.9 nA
     - 4.32 / 4.34 / 4.27 V
     - 3.57 / 3.52 / 3.38 V

The detector and the trigger changed for the standby current, and the drive cell for the margin at B2, so every crossing was run again with ``make crossings`` on a clean clone of commit 800de52 after its CI run (2026-12-24, array cells extracted, other leaves schematic). The hot crossing is ff MOS and bcs HBT with wcs resistors and capacitors at 1.08 V, the cold crossing ss MOS and wcs HBT with bcs resistors and capacitors at 1.08 V, and the third is the fast corner at 1.08 V, which repeats the fast corner's figures because the supply enters only through the hold after a pulse. No row misses at any crossing, so no row was added. The power-up step at the hot crossing was already a row of its own (``powerup_step_hot_crossing``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Leakage at 1.32 V, 125 C
     - 1 mA threshold, 27 / 125 C
     - Margin at BASE and at B2
     - Rail at 0.5 A, 27 C
     - Unpowered and powered peak, worst of -40, 27 and 125 C
     - Negative rail
     - Power-up release
   * - hot
     - 64.2 nA
     - 2.198 / 1.764 V
     - 71.4 and 61.2 degrees
     - 2.92 V
     - 3.53 and 4.11 V
     - -0.67 V
     - 873 ns
   * - cold
     - 46.3 nA
     - 2.419 / 2.015 V
     - 87.7 and 59.6 degrees
     - 2.99 V
     - 3.63 and 4.29 V
     - -0.89 V
     - 11 ns
   * - fast at 1.08 V
     - 64.7 nA
     - 2.273 / 1.805 V
     - 75.0 and 58.6 degrees
     - 2.87 V
     - 3.50 and 4.07 V
     - -0.67 V
     - 470 ns

The cold threshold is worst at the cold crossing, 2.419 V against 2.6 V, and the 125 C leakage at the fast corner, 64.7 nA against the project's 65 nA. At 1 A the hot crossing's powered peak reaches 4.55 V, which no row bounds (the whole-pulse rows are set at 0.5 A).

The fast path and the weaker driver changed the drive cell and the trigger again, so ``make crossings`` was run once more on the clone of the CI run on commit e9a0937 after that run (2026-12-25, every leaf extracted). The crossings are the same three. No row misses at any crossing, so no row was added.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Leakage at 1.32 V, 125 C
     - 1 mA threshold, 27 / 125 C
     - Margin at BASE and at B2
     - Rail at 0.5 A, 27 C
     - Unpowered and powered peak, worst of -40, 27 and 125 C
     - Negative rail
     - Power-up release
   * - hot
     - 53.9 nA
     - 2.286 / 1.833 V
     - 85.8 and 66.8 degrees
     - 2.93 V
     - 3.13 and 3.15 V
     - -0.75 V
     - 730 ns
   * - cold
     - 46.0 nA
     - 2.519 / 2.057 V
     - 133.2 and 70.8 degrees
     - 3.01 V
     - 3.23 and 3.34 V
     - -0.97 V
     - 12 ns
   * - fast at 1.08 V
     - 59.5 nA
     - 2.368 / 1.862 V
     - 104.2 and 62.2 degrees
     - 2.88 V
     - 3.11 and 3.24 V
     - -0.75 V
     - 383 ns

The cold threshold is worst at the cold crossing, 2.519 V against 2.6 V, with 81 mV to spare, and it is the row with the least margin at any crossing. The powered peak stays under the fast path's 3.6 V at every crossing, 3.34 V at the cold one.

The array of 28 units, the keeper pair and CB changed every block again, so ``make crossings`` was run once more on the clone of the CI run on commit e73128d after that run (2026-12-25, every leaf extracted). No row misses at any crossing but the leakage stretch row, so no row was added. The power-up step at the hot crossing is the row closest to its bound, and its figure moved most, because CB couples the step into BASE.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Leakage at 1.32 V, 125 C
     - 1 mA threshold, 27 / 125 C
     - Margin at BASE and at B2
     - Rail at 0.5 A, 27 C
     - Unpowered and powered peak, worst of -40, 27 and 125 C
     - Negative rail
     - Power-up step: current at 1 us and release
   * - hot
     - 55.1 nA
     - 2.285 / 1.833 V
     - 87.9 and 91.4 degrees
     - 2.91 V
     - 3.01 and 3.14 V
     - -0.75 V
     - 0.21 uA, 932 ns
   * - cold
     - 47.2 nA
     - 2.517 / 2.056 V
     - 81.6 and 85.0 degrees
     - 3.00 V
     - 3.10 and 3.33 V
     - -0.96 V
     - 0.75 nA, 120 ns
   * - fast at 1.08 V
     - 60.7 nA
     - 2.368 / 1.862 V
     - 88.9 and 90.4 degrees
     - 2.86 V
     - 2.97 and 3.24 V
     - -0.75 V
     - 0.74 nA, 487 ns

The cold threshold is worst at the cold crossing, 2.517 V against 2.6 V. The power-up step at the hot crossing draws 0.21 uA at 1 us against 1 uA and lets go at 932 ns, where it let go at 730 ns before CB, so the step is what bounds a larger capacitor into BASE. At the cold crossing the scan holds the source at the points that it leaves out of the margins, and the rail swings 7.6 mV at most.
