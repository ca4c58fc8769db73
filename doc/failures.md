# Design failures

Each entry is a failure met while building the clamp, with its cause and the fix. Figures are from the schematic unless an entry says otherwise.

## 125 C leakage over 100 nA with the planned sizes

With R_det drawn 626 um long (planned as 1.85 MOhm) and MP at 4/1 um the supply leakage at 1.32 V and 125 C was 106 nA at the fast corner and 110 nA with wcs resistors (operating points in ngspice 45, 2026-12-24). The string carried about 80 nA and MP about 14 nA. A larger R_det alone does not help, because the larger standby drop across it raises MP's gate drive and MP's leakage grows faster than the string's falls. We narrowed MP to 1/1 um, which is still enough for Q1's few microamperes, and lengthened R_det to 940 um (3.0 MOhm typical). The narrower driver raised the 27 C slow-corner threshold to 2.65 V, so Rb1 went from 300 kOhm to 1 MOhm to take load off MP. The result is 83 nA at the fast corner and 2.550 V at 27 C and the slow corner (sign-off run of 2026-12-24).

## Threshold taken on the snapback branch

The first threshold measurement sorted the DC sweep by the rail voltage and took the lowest rail at which the clamp current passed 1 mA. The clamp snaps back: at the slow corner and 27 C the rail rises to 2.55 V at about 4 mA, then falls to 2.27 V at 0.33 A as the array goes into avalanche. Sorting put the high-current branch first and gave 2.25 V (signoff sim of the threshold bench, 2026-12-24). The measurement now walks the sweep source upwards and takes the first crossing, which gives 2.550 V. A test with a snapback curve in both orders guards it.

A second fault of the same kind showed at the typical corner and 27 C. In signoff sim runs of 2026-12-24, with 5 mV steps the sweep jumped at 2.42 V from under 1 uA straight to the holding branch at 0.3 A, and interpolating across that jump gave 2.25 V. With 2 mV and 1 mV steps the same netlist follows the trigger's own branch from 80 uA at 2.426 V to 1 mA at 2.50 V before it snaps, so the coarse sweep had left the branch early. The deck now sweeps in 1 mV steps, and where the rail falls between the two points that bracket 1 mA the measurement returns the rail just before the snap instead of interpolating.

## Hold diode of the discharge bench

The discharge bench holds the rail at the supply after the pulse through a near-ideal diode. With n = 0.01 the diode's temperature law overflowed at 125 C and the operating point failed with NaN, and at -40 C the step to the hold supply stopped with 'timestep too small' at B2. The diode now has n = 0.02 and is = 1 nA, about 9 mV at the 26 mA that the 50 Ohm source draws afterwards, and it is held at 27 C with its instance temperature.

## Stability row without a figure (attempt 1)

The stability bench breaks the loop at BASE and measures the loop gain by Tian's method with the clamp held at 0.5 A by the 50 Ohm source. At that operating point the array conducts in avalanche near 2.3 V. MP's gate drive is then only about 0.5 V while MN, with its gate near 1.8 V, holds BASE at about 0.27 V, below Q1's emitter. The loop gain peaks at -80 dB at the typical corner, -86 dB at the slow corner and -22 dB at the fast corner (signoff sim of the stability bench, 2026-12-24), so there is no unity crossing and the phase margin does not exist. The discharge transients of the sign-off run settle within 20 ns with no ringing. The row stays in the pending list. A driver strong enough to keep the loop in control at 0.5 A would have to regulate the rail below the array's avalanche holding voltage, which the threshold rows do not allow.

## Stability row without a figure (attempt 2)

We tried to put the trigger back in control at 0.5 A by taking load off BASE, so that MP's small current at 0.5 V of gate drive could lift BASE above Q1's emitter. With MN at 0.15/80 um and Rb1 at 3 MOhm the loop gain still peaked at -81 dB (typical), -89 dB (slow) and -6 dB (fast). With MN at 0.15/80 um and MP at 2/1 um it peaked at -71, -79 and -9 dB. Both variants broke the 125 C leakage (122 and 147 nA at the fast corner) and the 27 C leakage at the fast corner (28 nA), because a weak keeper lets MP's leakage lift BASE until the Darlington conducts. The keeper has to be strong in standby, when its gate sits at VDD, and it is stronger still at 0.5 A, when its gate follows the string to about 1.8 V, so a keeper gated from GATE always holds BASE down at the 0.5 A operating point. Both variants were dropped (scratch copies, signoff sim at each corner, 2026-12-24).

## Keeper gate current missing from the leakage budget

The planned budget at 1.32 V and 125 C gave the keeper, the output diode and the bleeds 1 nA. The sizing tables show that the thin-oxide gate of MN (0.15/20 um, 3 um2) leaks about 20 nA at the fast corner, because its gate sits at GATE, 1.2 V above its channel. The netlist still meets 100 nA (83.2 nA in the sign-off run, 83.7 nA predicted by `make sizing`), but the split is now 44 nA in the string, 20 nA in MN's gate, 11 nA in MP and 10 nA in the array. A shorter keeper would leak less through its gate but would take more current from BASE at the threshold, so MN stays at 20 um and the budget now carries its gate current.

## Stability row without a figure (attempt 3)

To measure the loop in the state that the clamp really has during the 100 ns pulse, when GATE still lags the rail and Q1 is on, we injected twelve small tones from 33 MHz to 3.3 GHz at BASE during the discharge transient, once as a series voltage and once as a shunt current, each with both signs, and took Tian's loop gain from the tones between 40 and 100 ns (scratch bench, typical corner, 27 C, 2026-12-24). The loop gain peaked at -43 dB near 50 MHz and fell from there, so the loop has no unity crossing during the pulse either. As a check of the method, the AC bench at a 50 Ohm source of 2.49 V, where the trigger alone carries 0.2 mA, gives -16 dB, close to the hand estimate of Q1 with its 3 kOhm emitter bleed driving the 50 Ohm source. With three attempts recorded, the row is kept open with the reason that the trigger loop never reaches unity gain at the bench load, so its phase margin is undefined.

## Trigger loop and relaxation of the first cut

The scanning stability bench and the held-source bench were run on the first-cut netlist (signoff sim of both benches on a scratch copy of the first-cut leaves, typical corner, 27 C, schematic, 2026-12-24). The smallest phase margin at BASE over the scan was -88 degrees, at 4.1 mA, just below the snap near 8.5 mA, and at B2 -38 degrees. Along the trigger branch the margin at BASE fell from 58 degrees at 0.77 mA through 7 degrees at 2.6 mA. Past the snap the clamp relaxed between its branches: with the 50 Ohm source ramped to 0.25 V above the onset (2.69 V) and held, the rail swung 0.55 V within 20 ns, and 1.2 V above the onset (3.64 V) it swung 0.73 V. At 4.94 V it was steady. With the first-cut leaves drawn and extracted the margins at BASE were -83, -72 and -76 degrees at the typical, slow and fast corners.

The cause of the relaxation is the array's negative slope past the snap. Between 10 and 30 mA the curve falls at 10 to 35 Ohm, and once the avalanche feedback inside the devices is faster than the rail's 5 ns, a negative slope behind the 100 pF is unstable whenever the source resistance is larger than the slope.

## Compensation at BASE slows the turn-on (attempts 1 and 2)

Attempt 1 put a 2 pF MIM capacitor from BASE to VSS, with Rb2 at 330 Ohm and Q1 at Nx = 4. The margin at BASE rose to 96 degrees and every held source was steady at the typical corner, but the capacitor held BASE back for 4 ns during the pulse: the rail reached 13.6 V at 4.3 ns and the transient stopped with a time step too small (fast corner, scratch copy). Attempt 2 put the capacitor behind 3 kOhm and then 10 kOhm of rppd, so that BASE could still jump. The margin at BASE was 113 and 124 degrees, but the discharge transient stopped at 1.7 to 2.2 ns in the same way. We dropped compensation at BASE. Smaller capacitors, 0.3 and 0.8 pF, gave the same stop at 2.4 ns (scratch copies, typical corner, schematic).

## Relaxation moved, not removed, by a stiffer B2 bleed (attempt 3)

With Rb2 at 330 Ohm and Q1 at Nx = 4 and no capacitor, the bleed sinks 2.7 mA at one VBE, so the avalanche cannot hold the array on by itself until about 120 mA, and the trigger keeps control through the steep part of the fold. The margin at BASE was 71 degrees at the typical corner and 64 degrees at the fast corner, the cold threshold fell from 2.550 to 2.473 V, and every held source from 0.1 to 2.5 V above the onset was steady. At 5 V above the onset (about 100 mA) the rail still swung 0.27 V, because the snap had moved there (scratch copy, typical corner, 27 C, schematic). Bleeds of 115 and 64 Ohm with a larger Q1 kept every held source steady up to 0.48 A but left the loop at BASE barely above unity (0.3 dB at 115 Ohm, and no crossing at all at 64 Ohm), so the locked stability figure would not exist.

## Emitter ballast steadies the fold (attempt 4)

Each unit now has about 20 Ohm of rppd in its emitter, 1 Ohm for the whole array. Past the snap, which the stiffer bleed has moved to about 120 mA, the fold falls at only 1 to 1.6 Ohm. The ballast adds 1 Ohm of positive slope, which leaves the fold too shallow to relax against the 50 Ohm source, and it also shares the current between the units. With 20 Ohm every held source was steady at 27 and 125 C at the typical and slow corners, and the rail at 0.5 A rose by about 0.5 V to 2.99 V at the typical corner and 3.11 V at the slow corner (scratch copy with Nx = 10 units, schematic). The final netlist is steady at every level and corner (row hold_swing, 15.8 mV worst). With 10 Ohm the rail was 0.3 V lower but the largest emitter current rose to 38 mA, and with 40 Ohm the rail reached 3.53 V (scratch copies, typical corner, schematic).

## Ballast and the kit's area mismatch heat the smallest unit

The kit's npn13G2 mismatch scales each device's area by a draw of 10 % sigma, whatever its Nx. Without ballast a smaller device carries less current, but the ballast forces nearly equal currents, so a device drawn 20 % small runs at 1.25 times the thermal resistance. At Nx = 10 the largest thermal rise over the 8 mismatch samples went from 100 K without ballast to 124 K with 20 Ohm (slow corner, 27 C, schematic). We raised the units to Nx = 14, which lowers the thermal resistance to about 1070 K/W and the current to 1.8 mA an emitter. The largest rise over the samples is now 86 K (scratch copy, typical corner, schematic). The current-sharing row's limit follows the card's 3 mA an emitter, 42 mA at Nx = 14.

## Return ratio at B2 and near the snap

Tian's return ratio at B2 does not isolate the avalanche loop. That loop closes inside each device through its own base resistance, so at 30 mA on the first cut, where the rail relaxed, the loop gain at B2 was only -60 dB. With B2 opened, the rail also reaches Q1's collector through MP and BASE, and once that inner loop passes unity the opened circuit has a pole in the right half plane. The return ratio at B2 then changes sign through infinity, at 4 mA on the first cut and between 16 and 26 mA on the revised clamp at the slow corner. The same happened at BASE right at the snap (87 mA, slow corner) in attempt 4, while the units were still Nx = 10. A negative return ratio there is not feedback that the closed clamp has, and held sources at those levels are steady, so the bench counts such points and leaves them out of the margin instead of failing.

## B2 margin below 45 degrees (listed)

The margin at B2 over the scan is 37 degrees at the typical corner, 37 at the slow corner and 48 at the fast corner on the revised clamp, always on the trigger branch near 13 mA, where it crosses unity at 300 to 370 MHz (signoff sim of the stability bench, extracted unit and drive cells). Capacitance from BASE to VSS gave 34 degrees with 0.3 pF and 44 degrees with 0.8 pF at the typical corner (scratch copies of the final netlist, schematic), and 55 degrees with 2 pF in attempt 1, but each of them stopped the discharge transient at the array's turn-on, as in attempts 1 and 2. The held-source transients, which are the direct test of that loop, are steady at every level and corner. The row stayed in the pending list with these figures until Q1 grew (next entry).

## Margin at B2 from Q1's collector path

We took the loop at B2 apart at its worst point, 13.6 mA on the trigger branch (typical corner, 27 C, schematic, operating point and Tian's method in a scratch copy of the stability deck). The loop gain there is 28.6 dB and flat to about 10 MHz. The rail's pole (50 Ohm and 100 pF, pulled down to about 20 MHz by the clamp) then gives close to -20 dB a decade down to unity at 340 MHz, and the trigger path adds about 50 degrees of lag on top of the pole's 90, because MP sits in triode with 0.22 V across it and charges DRIVE and BASE slowly. The devices are not the limit. Q1 runs at 2.0 mA with gm = 62 mS and 24 fF from base to emitter, an fT near 400 GHz, and the array's 1 pF of base capacitance behind Q1's 16 Ohm is a pole near 10 GHz. Adding 0.5 and 2 pF at B2 moved the margin only from 38.4 to 35.9 and 29.0 degrees. The lever is Q1's collector. With Q1's collector held at AC ground the loop gain fell to 20.8 dB and the margin to 25.8 degrees, so the rail reaches BASE through Q1's own collector-base capacitance and avalanche current, a path that skips MP's lag and sets the zero that flattens the phase near -140 degrees.

A larger Q1 strengthens that path. At the same point Nx = 2, 4, 6, 8, 10, 12 and 16 gave 22.5, 38.4, 47.5, 54.4, 59.9, 64.4 and 71.2 degrees. The BASE loop's low-frequency gain falls as Q1 grows (1.9 dB at Nx = 8, and below unity at 9 mA with Nx = 16), and the bench fails a scan in which that loop never crosses, so we took Nx = 8. Over the whole scan the margin at B2 went from 38.5, 39.3 and 50.0 degrees to 53.6, 57.9 and 61.8 at the typical, slow and fast corners, and the margin at BASE from 71.7, 86.6 and 67.0 to 102.3, 87.4 and 84.8 (signoff sim of the stability bench with and without the change, schematic, 2026-12-24). The first 2 ns of the discharge are not slowed. The powered whole-pulse peak fell from 4.20 to 4.15 V and the unpowered one from 3.47 to 3.43 V (slow corner), the cold threshold moved from 2.473 to 2.470 V, the hot one from 1.891 to 1.869 V, and the 125 C leakage from 89.4 to 89.5 nA (signoff sim of each bench, schematic). Drawn, Q1 is 19.65 um long and the drive row grew from 16.6 to 24 um. With the extracted drive and unit cells the margin at B2 is 50.9, 54.8 and 58.9 degrees (signoff sim of the stability bench, 2026-12-24).

## Discharge transient stopped at the turn-on

With Rb2 at 330 Ohm the array turns on about 1 ns later, while the rail rises at 5 V/ns, and several discharge runs stopped between 1.1 and 1.6 ns with a time step too small at a Q2 unit (mismatch samples, -40 C and 1 A). The deck let ngspice take steps of up to 44 ns, a fiftieth of the run. Limiting the step to 0.2 ns was not enough: with the extracted cells one mismatch sample and the 1 A run still stopped at 1.1 to 1.5 ns, where the array snaps on within about 50 ps. The deck now also places breakpoints every 10 ps through the first 5 ns, and every run finishes, in about 10 s each.

## Drive cell short after Q1 grew

Q1 at Nx = 4 is 12.3 um long and stands upright in the drive row, so its Metal3 collector strap grew downward over the Metal3 riser from Rb2 to the VSSC strap, and LVS found VDDC and VSSC shorted. Rb2's riser now runs on Metal2 under the collector strap, and the drive row is 16.6 um high so Q1 clears the VSSC strap.

## Bent Rb1 read longer than drawn

LVS compared the folded 1 MOhm rhigh as a straight resistor of 356.7 um against the schematic's 340 um. The schematic now gives Rb1 in the PCell's form, segment length with 33 bends, which the kit's model adds up to the same 340 um, and LVS matches.

## Model fit: the trigger's push during a discharge

The first fits took the conducting branch only from the macro's DC characteristic, where GATE follows the rail. In a discharge GATE lags the rail behind the string's capacitance, so MP is driven much harder than on any DC point, and the compiled model reached its clamp later than the transistors. The fit now also takes the clamp's DC characteristic with GATE held at VSS, and the trigger's current has a ceiling, i_trig_max. A softer avalanche law was tried in the same round and did not lower the branch error, so the exponential law stayed.

## Model's standby current a hundred times too large at the fast corner

The `make leakage-temp` record of 2026-12-24 showed the model drawing 8.5 uA at 1.32 V and 125 C at the fast corner, against the transistors' 85.9 nA (typical 27 C 5.05 against 4.55 nA, slow -40 C 0.22 against 0.77 nA). The clamp fit saw only clamp currents of 1.2 mA and more and the 1 mA thresholds, so nothing held the trigger's turn-on below the threshold: at the fast corner the fitted MP threshold ran to its lower bound, 0.05 V, and the trigger conducted in standby. Reading the operating point of the transistors at 1.5 V and -40 C showed a second gap: R_det carried about 15 nA, most of it the gate tunnelling of MN and MP from GATE, which the model did not have.

The fix has four parts. The detector has a gate tunnelling term from GATE (i_gox, v_gox), fitted with the leakage on the standby points at least 0.4 V below each threshold. The trigger has MN's keeper, which sinks the trigger's current from the base until MP outgrows it, and its turn-on width s_trig is fitted and grows with absolute temperature. The clamp fit also takes the standby current from 0.8 V to 0.2 V below the threshold at -40, 27 and 125 C. Taking the standby points alone pushed i_trig_max to its lower bound, 0.1 mA, and the compiled model at the slow corner and 27 C then let the rail reach 17.6 V before it clamped, because the DC curves fix only the trigger's current less the bleed's. The model bench now reads the largest current that the transistors' Q1 put into the array's bases during the 0.5 A pulse (6.8 to 7.4 mA) and takes it as the floor of i_trig_max, with the bleed started at the value that sinks that current at one V_BE.

After the fix (signoff sim of the model bench at each corner, 2026-12-24), the model's standby current at the corner's supply and temperature is 80.1 against 85.9 nA at the fast corner, 2.10 against 2.75 nA at the typical corner and 0.32 against 0.30 nA at the slow corner; rail_error_pct is 0.40, 0.39 and 0.90; the fitted threshold is within 8, 26 and 28 mV of the transistors'. The price is the rms error along the conducting branch, which rose from 23 to 51 mV at the fast corner and is 44 and 48 mV at the typical and slow corners.

## Model bench failed on the planted rdet_in_kilohms

The first clean-clone CI run after the standby fix (2026-12-24) could not fit the model with R_det a thousand times too small, so the fault entry on the model's threshold had no figure and the faults stage failed. The standby points were taken from every point of the direct supply sweep below 0.2 V under the threshold, and with the faulty R_det the holding branch after the sweep's jump also lies in that range, so the points were no longer one rising curve. They are now taken only up to the sweep's first pass of the range's end. The patched copy then fits, and its threshold is 3.013 V at the slow corner and 27 C against 2.6 V (signoff sim of the model bench on a patched scratch copy).

## Model records ran every card at 27 C

The first `make records` decks had no temperature line, so ngspice ran every corner's card at 27 C, while the transistors' 1 A point beside it came from the fit run at the corner's temperature (slow -40 C, fast 125 C). The record decks now take the `.temp` line of the fit run's header. The rail at 1 A moved from 3.874 to 3.871 V at the slow corner and from 3.255 to 3.257 V at the fast corner (`make records`, 2026-12-24), because the model's conducting branch hardly depends on temperature by itself.

## No path for the negative polarity

The landed clamp had no designed path from VSS to VDD. The card puts 300 + 100·Nx Ohm behind each npn13G2's substrate node, about 85 Ohm for the whole array, so a -0.5 A pulse from 50 Ohm into the unpowered rail pulled VDD past -4.3 V, and the run stopped at Q1 with 'timestep too small' at 2.84 ns (negative bench at the typical corner with the reverse diode's VSS pin on VDD, the planted fault reverse_diode_open, signoff sim of 2026-12-24). The macro now has the leaf `katydid_reverse`, the kit's `diodevss_2kv` with both of its upper pins on VDD, and the same pulse holds the rail at -0.80 V (typical), -0.89 V (slow) and -0.67 V (fast).

## Negative rail clamped by the bench's own supply diode

The first negative bench reused the discharge bench's hold, a supply at 0 V behind a near-ideal diode until the pulse ends. With VDD below VSS that diode conducts, and the rail sat at -10 mV with the whole 0.5 A flowing through it, at every corner (signoff sim of 2026-12-24). The hold supply now rests at -30 V during the pulse. It then ramps to 1.32 V in 10 ns, because a 2 ns jump from the negative rail stopped the fast corner at the output diode.

## Device currents lost between the two discharge conditions

The discharge deck runs the unpowered and the powered pulse in one ngspice run, with `alterparam` and `reset` between them, so that both share one mismatch draw. The first version gave its `save` list once before the loop. A `reset` drops that list, and the device currents then read as zero: the largest emitter current came out as 2e-13 mA and the largest VCE as the rail's 1.31 V (signoff sim at the typical corner, 2026-12-24). The saves are now given again after each reset, and the figures are back at 33.2 mA and 3.35 V.

## Powered peak: a MIM capacitor at GATE (attempts 1 and 2)

On a powered rail MP's overdrive during the edge is small because GATE starts near VDD and its gate capacitance drags GATE up with the rail. A capacitor from GATE to VSS holds GATE back, and a MIM capacitor (the kit's cmim) costs no standby leakage although GATE sits near VDD. With 10 x 10 um (about 150 fF) the powered peak at the slow corner and 27 C fell from 4.37 to 4.28 V and the unpowered one from 3.54 to 3.52 V. The power-up step at the hot crossing (ff MOS, bcs HBT, wcs resistors, 125 C) still left only 6.4 nA at 1 us. With 20 x 20 um the powered peak fell to 4.25 V, but the clamp still drew 1.2 uA 1 us after the unpowered pulse, over the specification's recovery limit (scratch copies of the macro, signoff sim of 2026-12-24). Neither was kept. The gain is under 0.12 V against a row that is met with 0.13 V to spare, and any capacitance at GATE spends the GATE time constant that a larger R_det needs to bring the standby current down (design review, finding 24).

## Planted reverse_diode_open not caught

In the first whole sign-off run the planted fault ran the negative row at every corner, and every run stopped with 'timestep too small' at Q1 near 2.8 ns, so no item went from pass to fail and the fault stage failed (CI run on a clean clone, 2026-12-24). A run that stops gives no figure to judge. At a reltol of 1e-3 for the negative bench alone (the sign-off sets 1e-4) the faulty macro ran through at the typical and fast corners, with the rail at -4.18 V and -4.35 V, but the slow corner still stopped at -40 C, and the second CI run failed its fault stage on that one run. At 3e-3 every corner runs through (-4.18, -4.25 and -4.35 V, far past the -1.0 V row). With the diode in place the looser tolerance moves no figure by more than 0.01 mV at any corner.

## Standby current: a stacked driver lifts the powered peak (attempt 1)

With MN's gate on TAP, MP as two 1/1 um devices in series and R_det at 1600 um, the supply leakage at 1.32 V and 125 C fell to 62.5 nA at the fast corner, and after a power-up step at the hot crossing the clamp current fell below 1 uA at 714 ns. The stack halves MP's drive, so DRIVE rises half as fast during the edge. The powered whole-pulse peak rose to 5.23 V at the slow corner and 5.16 V at the typical corner (27 C), the unpowered peak to 4.29 V, and the largest emitter current to 50.1 mA, against 4.5 V and 42 mA. R_det at 1400, 1700 and 1880 um gave 64.4, 61.8 and 60.7 nA, with releases of 571, 791 and 940 ns. The stack of two 1/1 um devices was dropped (signoff sim of the leakage, powerup and discharge benches, schematic detector and trigger, Q1 at Nx = 4, 2026-12-24).

## Standby current: the keeper on TAP and a longer R_det (attempt 2)

With a single 1/1 um MP, MN's gate on TAP and R_det at 1600 um, the leakage was 69.2 nA at the fast corner, with the powered peak at 4.21 V and the cold threshold at 2.309 V (slow corner, 27 C). The leakage split gave 40.0 nA in the string, 13.4 nA in MP, 12.3 nA in the array and 3.5 nA in the reverse diode, and MN's gate now draws only 0.19 nA from TAP. MP leaks more than on the landed clamp because R_det's standby drop grew to 124 mV, and at 125 C MP's current rises a decade for about 107 mV. Only MP's off current stood between this setting and 65 nA (signoff sim, schematic detector and trigger, 2026-12-24).

## Standby current: short driver devices in series (attempt 3)

Three 1/0.3 um devices in series carry about as much as one 1/1 um device once on (10.9 against 11.0 uA at V_SG = 0.8 V, ff, 125 C) but leak 22 % less at 0.1 V of V_SG (6.3 against 8.0 nA), because the shorter devices have a better ratio of on to off current (single-device operating points in ngspice 45). In the macro with R_det at 1600 um this gave 65.8 nA at the fast corner, with the powered peak at 4.21 V and the cold threshold at 2.344 V. With R_det at 1700 and 1800 um it gave 65.3 and 64.9 nA, with releases of 841 and 928 ns at the hot crossing, which leaves little room to the 1 us of the power-up row. Four 1/0.3 um devices at 1600 um gave 63.3 nA but lifted the powered peak to 4.54 V (slow corner, 27 C), and eight 1/0.13 um devices lifted it to 4.46 V and the cold threshold to 2.542 V (signoff sim, schematic detector and trigger, 2026-12-24).

## Standby current: part of the sense resistance below GATE (attempt 4, not kept)

MP's off current follows R_det's drop in standby, so part of the detector's resistance was moved below GATE. R_string, between GATE and the junctions, lowers the string's current without adding to MP's V_SG, and it costs I_T times its value on the threshold. With R_det at 1400 um, R_string at 200 um and three 1/0.3 um driver devices, the leakage was 63.0 nA at the fast corner (40.0 nA in the string, 7.2 nA in MP), the cold threshold 2.429 V and the release at the hot crossing 728 ns. Three things broke with it. The model's string law has no series resistance, so the model bench stopped with 281 to 284 mV rms left by the string fit. With R_det a thousand times too small (the planted slip), R_string limits the string to about 3 uA and MP never turns on, so the threshold bench gave no figure and the fault was no longer caught. And at the slow corner and 125 C the holding sweep had no snap for its figure to read. We kept the driver stack of attempt 5 instead (signoff sim of every bench, schematic detector and trigger, 2026-12-24).

## Standby current: a wider four-device stack (attempt 5, kept)

Four 1.3/0.3 um devices in series drive about as much as three 1/0.3 um devices, and the longer stack backs its upper devices further off in standby. With R_det at 1600 um this gave 65.1 nA, and at 1700 um 64.5 nA with the powered peak at 4.40 V, the cold threshold at 2.343 V and a release of 851 ns at the hot crossing (signoff sim, schematic detector and trigger, Q1 at Nx = 4, 2026-12-24). This setting is kept, with Q1 at Nx = 8 from the B2 margin work. The whole macro then gives 64.7 nA at the fast corner, and every other row is met (sign-off run of the spec stage, 2026-12-24). The 65 nA row therefore holds with less than 1 % to spare, and the next lever is the array's collector-substrate leakage, about 0.6 nA a unit.

## Holding figure without a snap

With the driver stack, the keeper on TAP and Q1 at Nx = 8, the DC sweep through 50 Ohm at 125 C rises monotonically from the 1 mA point to 0.5 A at every corner, because the trigger now holds the array up to the sweep's end. The holding figure looked for the first fall of the rail by more than 10 mV and failed at the typical and slow corners with no snap to read. At the fast corner it read a 12 mV dip at 5 uA, which is the trigger's own turn-on, and gave 1.698 V as the holding minimum (sign-off run of the spec stage, 2026-12-24). The figure is now the lowest rail of the fired clamp, from the first point at 1 mA to the sweep's end, which is the holding branch's minimum where the clamp snaps back and the rail at 1 mA where it does not. The snap is printed only where the fired clamp has one. The row's bound is unchanged, and the figure is 1.805 V at the fast corner.

## Planted rdet_in_kilohms no longer caught by the model

With R_det at 1700 um the slip writes it as 5.5 kOhm. The model bench then fitted a card whose compiled rail lay 269 mV from its own fitted equations along the conducting branch, and the bench stopped on its internal check before it printed the threshold, so the fault stage saw a crash and no catch (fault stage of a sign-off run, 2026-12-24). The gaps between the compiled model and the fitted equations on the rail, the threshold and the standby current are now printed figures with rows of their own, at most 20 mV, 20 mV and 5 %, as the internal check had them. The faulty copy now prints a fitted threshold of 2.988 V at the slow corner and 27 C, which the model's threshold row catches, and the clean macro's gaps are at most 10.5 mV, 4.1 mV and 0.014 % (signoff sim of the model bench, 2026-12-24).

## Negative rail of the drawn macro

The first top cell stacked Via2 to TopVia2 only over the reverse diode's two Metal2 bars, and the negative rail at the slow corner fell from -0.89 V (schematic leaf, pins on the diode) to -0.988 V (signoff sim of the negative bench on the drawn leaves, 2026-12-24), 12 mV inside the project's -1.0 V bound. The path runs from the VSS band through the stack to the diode, then through the VDD stack and a TopMetal2 foot to the bottom of the VDDC plates, up the plates and along the header to the VDD pin. The cuts alone came to 0.16 Ohm on VDD and 0.08 Ohm on VSS, because Via2 to Via4 carry 9 Ohm each. The stacks now fill each of the PCell's Metal2 combs, fingers included, and a Metal2 apron outside the diode on each side takes more cuts, which halves both (0.069 and 0.031 Ohm). The rail is now -0.961 V at the slow corner. The next lever would be a second diode, which the 65 nA standby row cannot pay for (3.5 nA each at 125 C).

## The -4 kV HBM event stopped on the drawn macro

With the reverse diode behind the top cell's metal, the rail in a -4 kV event reaches -1.29 V, and the run at the slow corner stopped at 4.4 ns with 'timestep too small' in the first array unit (signoff sim of the HBM bench, 2026-12-24). Neither a looser reltol, trapezoidal integration, a larger itl4 nor xmu helped. A charge tolerance of 0.1 fC and a gmin of 3 pS each let it finish, with the same figures (rail -1.287 V, 10.2 K rise), so the HBM deck sets chgtol=1e-13.

## Model of the negative branch without the macro's metal

The model's reverse diode was fitted to the diode leaf alone. On the drawn macro the transistors' negative rail took in the top cell's metal, and the model missed it by 10.66 % at the fast corner against the 10 % row (spec stage of a sign-off run, 2026-12-24). The model bench now also sweeps the whole macro from VSS to VDD and fits the extra series resistance above 50 mA, where the reverse diode carries the current, on top of the leaf's law. It finds 150 to 157 mOhm at the fast corner, and the row reads 0.15 %. A fit of the whole law to the macro's sweep was tried first. It matched the rail too, but it took the array's collector-substrate junctions into the diode's saturation current and put the reverse diode's 125 C leakage at 37 nA against the leaf's 3.5 nA.

## Planted detector faults on a drawn detector

The faults string_two_junctions and rdet_in_kilohms patched the detector's hand-written schematic. With the detector drawn, every row simulates its extraction, so the first CI run of the drawn macro caught neither (faults stage, 2026-12-24). The shorted string gave no value, because its schematic no longer matched the layout, and the R_det slip changed nothing that the rows see. The shorted junction is now planted in the layout script and the schematic alike, a Metal2 strap across the middle junction, and the 125 C leakage catches it at 96 uA (faults stage of `signoff run signoff/katydid.toml`, 2026-12-24). R_det at 1.7 um cannot be drawn in the folded detector, whose drawing needs both ends at the bottom, so that slip stays in the schematic alone, and the detector's own LVS now catches it (`signoff/katydid_array.toml`). The same patch was also planted against the model's fitted threshold, which cannot see a schematic that the rows do not simulate, so that fault was removed. The model gets a fault of its own with its temperature laws.

## Model over temperature: the threshold's curvature

With one card for each corner fitted at -40, 27 and 125 C and the conducting branch's new laws (is_arr with eg_arr and xti_arr, tc_bav on b_av, tc_ron on r_on), the slow corner's card missed the transistors' 1 mA threshold by 1.98 % at -40 C and 1.84 % at 27 C against the 2 % rows (model bench on saved transistor sweeps, 2026-12-25). The transistors' threshold falls by 5.3 mV/K from -40 to 27 C and by 3.4 mV/K from 27 to 125 C, and the model's drift was nearly straight. Weighting the thresholds twice and three times as heavily in the fit moved the error to 27 C (2.03 % and 2.02 %). The trigger's |V_TP| law now has a second-order coefficient, tc2_vtp, and the slow card holds 0.92, 0.21 and 0.38 % at -40, 27 and 125 C.

## Model over temperature: a second DC state in the compiled model

The compiled model's I-V through 50 Ohm restarts at 4 V of source for its coarse part. At 27 and 125 C that restart found an operating point with VDD at 6.53 V, above the source, and the model delivering 51 mA, so the compiled rail lay 955 mV from the fitted equations (fast card, signoff sim of the model bench, 2026-12-25). The earlier model had the same state: the slow card's extra run at 27 C printed a gap of 1048 mV, which no row judged. In that state B sits below VSS, the array's current is its reverse saturation current, and the avalanche feed multiplied it into a current from the base into the collector. The feed now multiplies only a forward collector current, the restart lands on the trigger branch, and the gap is 14 mV.

Of those 14 mV, 13 were the fitted equations' own error. They interpolate the branch in the logarithm of the current on 241 points, and near 1 A the self-heating term bends the rail between two points. The bench now evaluates the equations on 2001 points for the compiled-model figures, and the largest gap is 0.94 mV (slow corner). The fit keeps its 241 points, which cost it a few millivolts near 1 A.

## Model over temperature: fit time

Three temperatures triple the branches that the clamp fit reads, and with scipy's default tolerance the fast card took 73 to 92 s and stopped on its 400 evaluations in both stages. The fit now works out all nine curves of one evaluation in one vectorised pass and stops once a step gains less than 1e-5 of its cost. It takes 3 to 32 s, and the figures moved by a few millivolts at most (saved transistor sweeps of each corner, 2026-12-25).

## Standby current after the fast path: longer driver devices (attempt 6)

With a 2 pF cmim from VDDC to B2 in the drive cell's schematic, the whole-pulse peak at the slow corner and -40 C is 3.25 V unpowered and 3.26 V powered, whatever MP is, so MP can give up drive for off current again. The four 1.3/0.3 um devices gave 64.69 nA at 1.32 V, 125 C and the fast corner, 10.12 nA of it in the trigger, and the aim was 60 nA. Each stack below was written into the trigger's schematic and run with every leaf as its schematic, the fast-path capacitor included (signoff sim of 2026-12-25). The supply and trigger currents come from `signoff sim signoff/katydid.toml leakage --corner fast --samples 0 --at temp=125 --at vdd=1.32 --schematic`, the threshold from the threshold bench at the slow corner and 27 C, and the loop gain from the stability bench at the fast corner, each with `--samples 0 --schematic`. These screening runs gave every device the diffusion areas of a lone device.

| Stack (devices, W/L in um) | Supply (nA) | Trigger (nA) | Threshold, slow, 27 C (V) | Peak BASE loop gain, fast (dB) |
|---|---|---|---|---|
| 4, 1.3/0.3 (landed) | 64.69 | 10.12 | 2.341 | 8.93 |
| 4, 1.3/0.5 | 62.00 | 7.43 | 2.363 | not run |
| 4, 0.65/0.3 | 60.38 | 5.81 | 2.404 | not run |
| 3, 1.3/1 | 60.68 | 6.11 | 2.386 | not run |
| 4, 1.3/1 | 59.20 | 4.63 | 2.420 | no figure (next entry but one) |
| 3, 1.3/1.5 | 59.01 | 4.44 | 2.428 | never crosses unity |
| 1, 1.3/4 | 59.99 | 5.42 | 2.407 | never crosses unity |
| 4, 2/2 | 58.42 | 3.85 | 2.450 | never crosses unity |
| 4, 0.8/1 | 57.71 | 3.14 | 2.481 | never crosses unity |
| 4, 1.3/2 | 57.24 | 2.68 | 2.510 | 1.09, at one point next to the snap |

The cold threshold has room for all of them. The row that stopped them is the stability scan at the fast corner. On the trigger branch MP sits in triode with DRIVE held three V_BE above VSS, so its channel conductance sets the gain of the BASE loop, and the bench fails a scan in which that gain never reaches unity. Longer devices lose conductance faster than off current, so none of these was kept.

## Standby current after the fast path: longer stacks of short devices (attempt 7, kept)

Short devices in a longer stack hold more loop gain for their off current. The same runs as in attempt 6 gave:

| Stack (devices, W/L in um) | Supply (nA) | Trigger (nA) | Threshold, slow, 27 C (V) | Peak BASE loop gain, fast (dB) |
|---|---|---|---|---|
| 8, 1.3/0.3 | 59.70 | 5.14 | 2.408 | 3.19 |
| 10, 1.3/0.3 | 58.73 | 4.16 | 2.433 | 1.53 |
| 8, 1.3/0.2 | 61.30 | 6.73 | 2.399 | 6.47 |
| 10, 1.3/0.2 | 59.99 | 5.43 | 2.421 | 4.62 |
| 11, 1.3/0.2 (kept) | 59.52 | 4.96 | 2.431 | 3.84 |
| 12, 1.3/0.2 | 59.13 | 4.57 | 2.441 | 3.18, no figure at the slow corner (next entry) |
| 12, 1.5/0.2 | 59.73 | 5.16 | 2.426 | 4.23 |
| 12, 1.3/0.13 | 62.36 | 7.80 | 2.450 | 7.58 |
| 16, 1.3/0.13 | 60.47 | 5.91 | 2.479 | 5.24 |
| 9, 1.3/0.2 with the device at VDD at L = 1 um | 59.68 | 5.11 | 2.431 | 2.58 |
| 9, 1.3/0.2 with the device at DRIVE at L = 1 um | 59.29 | 4.72 | 2.421 | 2.82 |

At about 5 nA in the trigger, L = 0.2 um gives the most loop gain. At 0.13 um the threshold rises faster, and one long device anywhere in the stack costs loop gain without saving current. We kept eleven 1.3/0.2 um devices, with the inner nodes' diffusion areas written as drawn (shared between neighbours). On the schematic with the capacitor (signoff sim of 2026-12-25) the kept stack gives 59.52 nA at the fast corner (4.96 nA in the trigger), a cold threshold of 2.431 V and 2.441 V at worst over 20 mismatch samples, a hot threshold of 1.862 V at the fast corner, and power-up currents 1 us after the step of 0.26 nA (step), 1.09 nA (hot crossing, released at 686 ns) and a ramp peak of 0.22 nA at the fast corner. The phase margin is 108.8, 129.4 and 125.2 degrees at BASE and 65.8, 62.8 and 76.9 degrees at B2 at the fast, typical and slow corners, and the BASE loop peaks at 3.84, 3.45 and 26.1 dB. Over all three corners at -40, 27 and 125 C the whole-pulse peak is at most 3.25 V unpowered and 3.26 V powered, the unpowered rail from 10 ns at most 3.06 V at 27 C, and the recovery current at most 0.23 nA.

## Stability scan without a figure on a weaker driver

Three of the weaker stacks gave the stability bench no figure, because the operating point at one source level did not converge. With four 1.3/1 um devices the operating point at 2.515 V of source, next to the snap at the fast corner, failed after gmin and source stepping, and with twelve 1.3/0.2 um devices the one at 22.3 V of source, on the holding branch at the slow corner, failed in the same way. With six 1.3/0.2 um devices the scan at the fast corner had not finished one operating point after 11 minutes and was stopped. A run with an ngspice error gives no figure, so each of these counts as a failed row, and none of these stacks was kept. The kept stack converges at every level at all three corners, on the schematic and on the extracted trigger.

## Kept driver without the fast-path capacitor

The kept stack was also drawn and extracted with a drive cell that did not yet carry the capacitor (signoff sim of 2026-12-25, extracted leaves). The leakage is 59.52 nA at the fast corner, 125 C and 1.32 V, the cold threshold 2.431 V (2.438 V over 20 mismatch samples), the hot threshold 1.862 V, and the stability margins at least 107.8 degrees at BASE and 56.9 degrees at B2. The whole-pulse peak at the slow corner, however, is 4.38 V unpowered and 5.35 V powered at -40 C (4.31 and 5.33 V at 27 C), and the largest emitter current is 50.6 mA at 27 C, against the 4.5 V rows and the 42 mA sharing row. The weaker driver therefore stands only with the fast path in place, and it landed together with the drawn capacitor.

## Stability scan at the slow corner on the drawn fast path

The first sign-off run with the drawn capacitor and the eleven-device driver gave the stability bench no figure at the slow corner (spec stage of a clean-clone CI run, 2026-12-25). The operating point at 22.05 V of source, on the holding branch at -40 C, failed in gmin and source stepping and then in the transient operating point, and every later level of the scan failed with it. It failed the same way when the scan was started at that level alone. The typical and fast corners ran, and the twelve-device stack had stopped at a level nearby (see the scans without a figure above). The stability deck now sets rshunt to 1 TOhm, a few picoamperes at any node, and the slow corner's scan converges at all 50 levels. The typical and fast corners give the same margins to the fourth digit (127.44 and 104.17 degrees at BASE, 58.46 and 62.17 degrees at B2), and the slow corner 122.3 and 71.8 degrees (signoff sim of the stability bench, 2026-12-25). A gmin of 10 pS also let the failing level converge, but it puts ten times the default conductance across every junction, so the shunt was kept.

## Metal1 area of the keeper's shared contact

The keeper became two 0.15/10 um devices drawn on one diffusion, each PCell placed so that the second one's source contact lies on the first one's drain. Where the two meet, the PCell's own Metal1 over the contact is 0.16 x 0.26 um, and nothing else lands on it, so the leaf failed the kit's Metal1 area rule (M1.d, 0.09 um2) at the shared node (signoff run of katydid_array, DRC of katydid_trigger). The layout script now draws a 0.3 x 0.4 um Metal1 pad over each shared contact, and the leaf is DRC and LVS clean.

## VSSC plates cut by the fast-path capacitor in the array of 28 units

With units of Nx = 10 the array is 61.5 um wide instead of 76.3 um, and the first drawing kept the 45.4 x 29.4 um capacitor. Its TopMetal1 keepout then reached past the VSSC plates' inner edge, so the strips beside the capacitor vanished and the upper 14 units reached the VSSC header only through the substrate. The array's own sign-off passed and the macro's netgen comparison matched, because the substrate joins the nets, but the macro's LVS refused two ballast resistors fed only through the substrate, and the generated array netlist gave the plate across the drive row -0.44 Ohm (signoff run of katydid_macro, 2026-12-25). The capacitor is now drawn 31 x 43.06 um, the same area and 2.008 pF, with a drive row 48.45 um high. That leaves 6.2 um strips, against 5.95 um in the earlier array, and the layout script stops when a strip would be narrower than TopMetal1's 1.64 um.

## Model standby with one law for GATE's loads (attempt 1)

The first cut of the separate standby laws kept the detector as it was, R_det and three lumped junctions, and fitted MP's gate tunnelling and a gmin floor on GATE to the detector's part of the split. MP's off current, the array's collector-substrate junctions and the reverse diode each fitted their own part to about 2 % or better, and at 1.32 V the model met every corner within 7 %. Across the operating range it did not: at the fast corner and 27 C the model's standby was 18.9 % high at 1.08 V and 15.2 % at 1.2 V, because its detector part was up to 30 % off between 0.9 and 1.2 V (signoff sim of the model bench, fast corner, extracted leaves, 2026-12-25). Giving the tunnelling an activation energy, or adding an activated collector-substrate term on GATE, still left that part 10 to 19 % off at 27 C (fits on the same run's split).

## The keeper's gate on TAP (attempt 2)

Scratch operating points of the detector and the trigger at the fast corner, with ammeters in GATE and TAP, showed where the detector's extra current goes. MP's gates draw 0.6 to 2.9 pA from GATE, while MN's gate draws 4.5 to 106 pA from TAP at 27 C as the rail goes from 0.8 to 1.28 V (0.3 to 10.8 pA at -40 C, 58 to 181 pA at 125 C). Drawn from TAP, that current starves the string's lowest junction, so TAP sits at 0.13 V at 0.8 V of rail instead of a third of it. The model now has TAP as a node, the keeper's gate current as a power of V(TAP) with a small activation energy, and the string's own collector-substrate junctions on GATE. The detector's part then fits to 1.9 % rms at the fast corner, and the largest standby error over 1.08 to 1.32 V is 0.4 to 7.0 % at every corner and temperature.

## Clamp fit on its grid's lowest point (attempt 3)

With TAP in the model, the clamp fit at the fast corner ended with the branch starting at 2.727 V at its lowest collector current of 1 pA, its highest rail, which is the transistors' threshold at -40 C. The fitted equations took that point as their threshold, while the compiled model's own DC sweep fired at 3.04 V, so the compiled threshold was 315 mV off its equations and 11.6 % off the transistors at -40 C (r_b had gone to 3.7 MOhm and s_trig to its lower bound). The fit now adds a residual that holds the branch's first point at least 0.1 V under each threshold, zero for the fits that were sound (their first points lie 0.23 to 0.27 V under), and the fast corner's compiled threshold is again within 0.33 mV of its equations.

## A threshold row does not see the shorted junction

The model's 1 mA threshold at 125 C was meant to catch string_two_junctions through the model. With one junction shorted, the fast corner's threshold at 125 C is 1.672 V on the transistors and 1.672 V on the model fitted to them (signoff sim of the model bench on a patched copy, 2026-12-25), above the 1.45 V bound, because the trigger then needs more overdrive at the lower GATE. The model's own standby current at 1.32 V and 125 C moves from 58.9 to 846 nA, so the model's entry for the fault is aimed at a row holding that current under the specification's 100 nA. The threshold row stays.

## The powered peak at slow edges

The edge-rate bench, run on the array of 28 units before any change for it, put the powered whole-pulse peak over the 3.6 V row at 20 and 35 ns at the slow corner: 3.39, 4.15, 3.79, 3.59 and 3.43 V at rise times of 10, 20, 35, 50 and 70 ns, -40 C (3.39, 4.15, 3.80, 3.59 and 3.42 V at 27 C), while the unpowered peak stayed at or under 3.37 V (signoff sim of the edge-rate bench, slow corner, extracted leaves). These edges rise just under the 2 pF fast path's 1.35 V/ns, and on a powered rail GATE starts near VDD, so MP's eleven-device stack charges DRIVE too slowly. Each route below was tried with the new capacitor added to the top-level netlist as a kit cmim, every leaf extracted, the powered rail at the slow corner and -40 C.

| Capacitor | Worst powered peak, 20 to 100 ns edges | Power-up step at the hot crossing, current at 1 us and release | Kept |
|---|---|---|---|
| 4 pF more from VDDC to B2, 6 pF in all | 3.58 V at 70 ns | not run | no: 3.54 to 3.58 V at 50 and 70 ns leaves 20 mV, and 2,660 um2 more cmim |
| 6 pF more to B2, 8 pF in all | 3.48 V at 70 ns | not run | no: 4,000 um2 more cmim takes the macro past its 25,000 um2 |
| 0.5 pF from VDDC to BASE | 3.23 V at 20 ns | 0.57 uA, 972 ns | no: the power-up row keeps only 0.43 uA |
| 0.4 pF to BASE | 3.25 V at 20 ns | 0.21 uA, 930 ns | no: 0.3 pF gives nearly the same peak |
| 0.3 pF to BASE | 3.29 V at 20 ns | 0.055 uA, 886 ns | yes |

A capacitor into BASE works on slow edges because Rb1 holds BASE with 1 MOhm, so a fraction of a microampere lifts it, and Q1 multiplies what it gets into B2. The same path is what the power-up step sees, which bounds it. The 0.3 pF cmim was drawn in the trigger leaf from VDD to BASE. With it drawn and extracted, the edge-rate bench holds the powered peak at most 3.37 V and the unpowered peak at most 3.15 V over every edge, corner and temperature (CI run named in the README), and the worst edge is now the 10 ns one, at the slow corner and -40 C.

## Via2 space where the edge capacitor meets the trigger's VDD pin

The first drawing of the edge capacitor took its VDD riser down onto the trigger's VDD pin, where the top cell lands its own Via2 from the supply stub. The leaf alone was clean, but the macro's DRC found ten Via2 spaces under 0.22 um at that pin (signoff run of katydid_macro, 2026-12-25). The riser now lands 0.5 um right of the pin, and the macro is DRC clean.

## The fast path's planted slip after CB

The first clean-clone CI run with the array of 28 units and CB failed in the faults stage (commit c010069, 2026-12-25). The patch of `fast_path_on_vss` no longer applied, because the capacitor had been redrawn 31 x 43.06 um. Patched again by hand on a copy, the slip left the powered peak at 3.54 V and the unpowered one unchanged (slow corner, -40 C, `signoff sim` of the discharge bench), under the 3.6 V rows, and at a 10 ns edge it even gave 3.33 V against 3.37 V with CF in place, because CB now fires Q1 on every edge that the discharge rows run. CF is still what holds the 2 ns peak at 3.26 V, so the design was left as it is. The patch was regenerated for the new capacitor, and the fault is aimed at a row on the drive cell's own coupling from the rail into B2, at least 1.5 pF, which the model bench measures for its fast path: 1.82 to 2.22 pF as drawn and 0.011 pF with the slip (fast corner, `signoff sim` of the model bench on the patched copy).

The same run's spec stage took 24 min 16 s on eight cores, against 8 min 56 s before. The edge-rate bench took the largest share, most of it in its 100 ns edges under a 40 ps breakpoint grid, and the held-source bench the next. The edge-rate grid is now 1 ns, which ran every edge, corner and temperature and moved the peaks by 11 mV at most, and the held-source bench steps at 20 ps, half its steps (`signoff sim` runs, 2026-12-25).

## The power-up ramp read at its end

The power-up bench's ramp run followed a reset and gave no save list, so the `let` that sums the devices' ic took their present values, one number at the run's end, and ngspice wrote it into the ramp's file followed by zeros. The ramp row therefore printed the standby collector current at 1.32 V as its peak, 0.23 nA (fast, 125 C) in the CI run on e73128d, and the ramp figures in the notes above are that same end value. Nothing checked that the ramp's iclamp was a waveform, and the end value passed the 1 uA row as a peak would. The power-up figures now fail a vector that holds one value from its second point on, which `signoff sim` of the power-up bench at the fast corner showed on the unchanged deck, and the deck gives the save list again after that reset. The ramp then peaks at 1.59 nA (slow, -40 C), 1.45 nA (typical) and 1.47 nA (fast) (`signoff sim` of the power-up bench at the three corners on commit 6dfb180, extracted leaves).
