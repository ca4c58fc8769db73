# katydid-guard datasheet

katydid-guard is a power-rail ESD clamp for the always-on 1.2 V domain of an IHP SG13G2 design. It is placed between VDD and VSS beside the domain's decoupling and has no other pin. In normal use it draws a few nanoamperes. When the rail rises past about 2.3 V at 27 C, a voltage detector fires a pMOS driver, and a Darlington of npn13G2 transistors shunts the discharge to VSS. A 0.5 A discharge is held near 2.95 V.

| Port | Direction | Description |
|---|---|---|
| VDD | inout | protected always-on rail, 1.08 to 1.32 V in normal use |
| VSS | inout | ground and substrate |

## Design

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

| Block | Devices | Size and reason |
|---|---|---|
| Detector | R_det, rhigh 0.5 x 1700 um | 5.5 MOhm typical, high enough that the string draws little at 125 C, short enough that GATE releases MP within 0.9 us of a power-up step |
| | three npn13G2, Nx = 1, collector tied to base | the rail level at which the string conducts sets the threshold; TAP is the top of the lowest junction |
| Trigger | MP, four sg13_lv_pmos 1.3/0.3 um in series | drives about as much as one 1/1 um device, which the powered peak needs, and leaks less at R_det's standby drop |
| | MN keeper, sg13_lv_nmos 0.15/20 um, gate on TAP | holds BASE low in standby, weak enough that MP overrides it; one junction's drop on its gate costs almost no tunnelling |
| Output diode | one npn13G2, Nx = 1, as a diode from DRIVE to BASE | blocks BASE from pulling DRIVE |
| Drive cell | Q1, npn13G2 Nx = 8 | pre-driver into the array's bases (B2); its collector-base path from the rail into BASE holds the margin at B2 |
| | Rb1, rhigh 1 MOhm, folded | BASE bleed |
| | Rb2, rppd 330 Ohm | B2 bleed, stiff enough to keep the trigger in control up to about 120 mA |
| Array | 20 units of npn13G2 Nx = 14, each with 20 Ohm of rppd in its emitter | 25 mA a unit at 0.5 A, 1.8 mA an emitter; the ballast shares the current and steadies the fold |
| Reverse diode | the kit's `diodevss_2kv`, VDD and PAD on VDD | carries a negative discharge from VSS to VDD, about 3.5 nA at 125 C |
| Metal | Rrail 0.040 Ohm, Rgnd 0.048 Ohm, the reverse diode's cuts 0.10 Ohm, the sense routes 0.4 to 13 Ohm | computed by the layout script from the drawn widths and cuts, with the capacitance of the top cell's and the array's own metal |

The detector follows V_T = n·V_BE(I_T, T) + |V_TP| with I_T = |V_TP|/R_det. Below the threshold GATE sits within about 0.12 V of VDD, so MP is off, and MN, gated from the string's lowest junction, holds BASE at VSS. Once the string conducts, the drop across R_det reaches MP's threshold, MP feeds BASE through the output diode, and Q1 drives the array.

### Why a junction string and a resistor

A clamp for an always-on domain cannot afford the gate leakage of a large MOS capacitor, nor the standby current of an RC timer whose resistor has to hold a big driver off. We sense the rail level instead, as in the diode-string detection of Altolaguirre and Ker (Power-Rail ESD Clamp Circuit With Diode-String ESD Detection to Overcome the Gate Leakage Current in a 40-nm CMOS Process, section III). Three junctions and a resistor carry almost nothing below about 1.4 V at 125 C. A level detector also gives the clamp a DC characteristic that the integrator can read and that a model can fit.

### Why a base-triggered npn13G2 array

The kit has no SCR model and no device that clamps the positive polarity by itself, so the clamp is a bipolar array driven at its bases. Its ESD library does model pad diodes, the P+/N-well `diodevdd_2kv` and `diodevdd_4kv` and the N+/substrate `diodevss_2kv` and `diodevss_4kv`, but a diode forward-biased from VDD to VSS conducts near 0.7 V, below the supply, and a string long enough to stay off at 1.32 V and 125 C would carry the whole discharge through several junctions in series. The string's junctions and the output diode are npn13G2 base-emitter junctions with the collector tied to the base. Q1 lets MP supply only microamperes.

### Reverse diode

A negative discharge, VSS zapped positive against VDD, finds no low-resistance path through the array. The card puts 300 + 100·Nx Ohm behind each npn13G2's substrate node, about 85 Ohm for the whole array. The leaf `katydid_reverse` is therefore the kit's `diodevss_2kv` with both of its upper pins (VDD and PAD) on VDD, so that its N+/substrate and N-well/substrate junctions both conduct from VSS to VDD. In normal use and during a positive discharge both are reverse-biased, and their breakdown (11.3 V and 10 V in the kit's model) lies far above any rail that the clamp allows. The kit names this device for 2 kV. The macro's HBM rating is set lower by the array's self-heating in the positive polarity (see Human-body model), so one device is enough. The kit's ESD library has no process corners, so the diode is the same at every corner.

## Operation

### Normal use

At 1.2 V and 27 C the macro draws 0.14 nA at the typical corner. At 1.32 V and 125 C it draws up to 64.7 nA (fast corner), under the project's own bound of 65 nA and the specification's 100 nA. The leakage bench splits that current into its parts from the same transient, each averaged over the last 50 us of the hold. Magic renumbers a drawn leaf's MOS and resistors, so the detector and the trigger are taken whole, from the currents in their supply routes, while the npn13G2 devices and the reverse diode keep their names. The figures in this section come from the CI run named under Results, on the extracted leaves.

| Part at 1.32 V, 125 C | fast | typical | slow |
|---|---|---|---|
| detector (the string through R_det, and R_det's own leakage) | 38.7 nA | 29.8 nA | 23.1 nA |
| of which the string | 38.7 nA | 29.8 nA | 23.1 nA |
| trigger (MP's stack, the gates and junctions) | 10.1 nA | 3.4 nA | 1.0 nA |
| array collectors, 20 units and Q1 | 12.4 nA | 12.3 nA | 12.3 nA |
| reverse diode | 3.5 nA | 3.5 nA | 3.5 nA |
| rest | under 0.001 nA | under 0.001 nA | under 0.001 nA |
| supply | 64.7 nA | 49.0 nA | 39.8 nA |

The string's junction current through R_det is the largest share. The array's collector-substrate junctions come next and cost about 0.6 nA a unit at every corner, so a larger array for a higher HBM rating costs standby current at that rate. The keeper's gate sits one junction above VSS (TAP), where its thin oxide tunnels almost nothing, and MP's four short devices in series leak less at R_det's standby drop than one 1/1 um device of the same drive. The specification's stretch goal of 20 nA is not reached.

During a 0.5 A pulse at 27 C and the typical corner, GATE is still at 0.79 V at 90 ns, charging through R_det, while DRIVE follows the rail at 2.91 V (discharge bench of the same run).

### Discharge

A discharge lifts VDD within 2 ns. GATE is held back by the capacitance of MN's and MP's gates and recharges through R_det over a few hundred nanoseconds, so MP turns on hard at once and the array conducts within the pulse's rise. Q1 puts up to 9.6 mA into B2 in the first 2 ns (model bench, slow corner). The rail then settles near 2.95 V at 0.5 A (typical, 27 C). After the pulse the rail falls to 1.32 V, GATE follows, and the bleeds turn the Darlington off. From 1 us after the pulse the clamp draws at most 0.27 nA at every corner and temperature.

![Rail and clamp current during a 0.5 A pulse](discharge.png)

### Power-up

A power-up step looks to the detector like the start of a discharge. GATE lags the rail behind R_det, so a 10 ns step from 0 to 1.32 V lets the clamp conduct for a few hundred nanoseconds. The power-up bench prints when the clamp current last falls below 1 uA: 492 ns at the typical corner and 458 ns at the fast corner (CI run named under Results, extracted leaves). At the slow corner, which runs at -40 C, the step barely fires and the clamp lets go after 11 ns. GATE's time constant grows with the square of R_det's length, so the bench runs the step a second time with the resistors at the kit's worst-case sheet, which at the fast corner is the hot crossing (ff MOS, bcs HBT, wcs resistors, 125 C). There the clamp lets go at 853 ns and draws 4.0 nA at 1 us, against the 1 uA that the specification allows from 1 us, and this is a row of the project's own. During a 0.1 ms ramp the clamp current stays at 0.22 nA.

### Discharge on a powered rail

The specification's discharge starts from an unpowered rail, where GATE sits at 0 V and MP gets the whole rail as overdrive at once. On a powered rail GATE has settled next to VDD (at 27 C R_det carries well under 1 nA), so during the pulse's edge MP's overdrive is about 1.3 V smaller and the array fires later. The discharge bench therefore runs a second condition in the same run: the supply at 1.32 V behind a diode that sources but cannot sink, 3 us for GATE to settle, then the same 0.5 A pulse. From 10 ns on both conditions give the same rail to within 20 mV. In the first 3 ns the powered rail peaks higher, at 4.34 V typical and 4.46 V at the slow corner against 3.58 V and 3.67 V unpowered (27 C, discharge bench of the CI run named under Results, extracted leaves). The worst powered peak is 4.46 V (slow corner, 27 C), 36 mV under the bound. It rose by about 0.23 V when the sense leaves were drawn (see What extraction changes).

The discharge bench also prints when the array first carries half the pulse current, counted from the start of the pulse, with the rail and DRIVE at that moment, in both conditions. The figures below come from the discharge bench of the CI run named under Results, extracted leaves, 0.5 A.

| Corner, temperature | Fires, unpowered | Rail, DRIVE then | Fires, powered | Rail, DRIVE then |
|---|---|---|---|---|
| slow, -40 C | 1.73 ns | 3.73 V, 2.88 V | 1.61 ns | 4.46 V, 2.94 V |
| slow, 27 C | 1.71 ns | 3.66 V, 2.69 V | 1.61 ns | 4.46 V, 2.71 V |
| slow, 125 C | 1.67 ns | 3.49 V, 2.37 V | 1.55 ns | 4.24 V, 2.37 V |
| typical, -40 C | 1.71 ns | 3.66 V, 2.83 V | 1.58 ns | 4.35 V, 2.84 V |
| typical, 27 C | 1.69 ns | 3.57 V, 2.63 V | 1.58 ns | 4.33 V, 2.61 V |
| typical, 125 C | 1.64 ns | 3.38 V, 2.31 V | 1.51 ns | 4.10 V, 2.28 V |
| fast, -40 C | 1.69 ns | 3.58 V, 2.77 V | 1.54 ns | 4.19 V, 2.75 V |
| fast, 27 C | 1.66 ns | 3.46 V, 2.58 V | 1.54 ns | 4.19 V, 2.52 V |
| fast, 125 C | 1.61 ns | 3.25 V, 2.26 V | 1.47 ns | 3.95 V, 2.19 V |

In every run both conditions fire within the 2 ns edge, the powered rail 0.1 to 0.14 ns sooner, with DRIVE at the same level to within 0.07 V, and the rail at the firing moment is each condition's peak to within 12 mV. The powered peak is therefore not a later firing. The pulse source starts from the rail's 1.32 V and has lifted the rail further by the time DRIVE has charged, and DRIVE's rise is set by MP's current into the capacitance of DRIVE and BASE. A lower powered peak needs more current from MP during the edge or less capacitance on DRIVE and BASE, and MP's width trades against its off current at 125 C.

The whole-pulse peak, edge included, is held below 4.5 V in both conditions at every corner and at -40, 27 and 125 C. The kit gives no transient breakdown for its thin gate oxide. Altolaguirre and Ker measured about 5 V under 100 ns pulses for the comparable thin oxide of their 40 nm process (section IV), and the kit's lv MOS cards give an oxide of 2.24 nm, so we keep 10 % below that. A capacitor at BASE would make the powered peak much worse (0.8 pF gave 11.7 V), which is one more reason the trigger has none. A MIM capacitor from GATE to VSS lowers it a little, but it slows GATE after a power-up step and a pulse, and it was not kept (see the design failures).

### Negative polarity

When VSS is zapped positive against VDD, the reverse diode carries the current. A -0.5 A, 100 ns pulse from 50 Ohm into the unpowered rail holds VDD at -0.88 V (typical), -0.96 V (slow) and -0.75 V (fast) from 10 ns to the pulse's end, against a project limit of -1.0 V (CI run named under Results, extracted leaves). About 75 mV of that is the top cell's metal between the pins and the diode, which the model bench puts at 150 to 157 mOhm in all. Below about -1 V the domain's own n-wells and N+ regions on VDD would start to share the current. From 1 us after the pulse, with the rail back at 1.32 V, the clamp draws well under 1 nA.

### Human-body model

The HBM bench discharges 100 pF, charged to the test voltage, through 1.5 kOhm and 7.5 uH into VDD with the domain's 100 pF and VSS grounded, from an unpowered rail. The event is long. At 800 ns a 1 kV event still carries 2.9 mA, and it leaves both capacitors at the clamp's trigger level, where a supply that cannot sink would let the rail park near 2.3 V. The bench therefore releases the network at 2 us, when its current is below the 1 mA trigger point at every level and corner, holds the rail at 1.32 V with a supply that can sink, and reads the clamp current from 1 to 2 us after the release. The figures below come from the HBM bench of the CI run named under Results (27 C, typical corner unless a corner is named).

| Level | Rail peak | Peak current | Hottest array device | Clamp current after release |
|---|---|---|---|---|
| +1 kV | 3.22 V (3.30 V slow) | 0.61 A | 73 K (76 K slow) | under 1 nA |
| -1 kV | -0.90 V | 0.61 A | 3.0 K | under 1 nA |
| +4 kV | 5.68 V (6.09 V slow) | 2.45 A | 338 K (362 K slow) | under 1 nA |
| -4 kV | -1.29 V | 2.45 A | 11 K (12 K fast) | under 1 nA |

The macro is rated 1 kV HBM in both polarities. The criterion is the one that holds the 0.5 A pulse: the hottest array device rises at most 100 K from 27 C, which keeps it at the card's 125 C, and the rail stays below the 4.5 V oxide bound above. At 1 kV each emitter carries about 2.2 mA, inside the card's 3 mA. The array rises about 155 K at 2 kV (design review, finding 27) and meets the thermal bound only up to about 1.3 kV. The 4 kV figures lie far outside the models: 2.45 A is about 8.7 mA an emitter, and a rise of 338 K puts the junction near 365 C, so they are extrapolations and say only that the array would be overstressed. The negative events pass through the reverse diode, which the kit names for 2 kV, so the -4 kV run is an extrapolation of that device as well.

### Slow overstress

If the supply itself rises past the threshold, the clamp works as a shunt regulator on its trigger branch. It draws 1 mA at the threshold and more as the rail rises, and with a 50 Ohm source it stays steady at each of the 20 levels tested (the held-source row, 5.0 mV of swing at most). The stiffer driver and the larger Q1 keep the trigger in control, and at 125 C the DC sweep through 50 Ohm rises monotonically from the 1 mA point to 0.5 A at every corner, with no snap to a holding branch. The fired clamp never sits below 1.805 V there (fast corner), so once the overstress ends and the rail returns to 1.32 V the clamp lets go. A stiff supply above the threshold will drive amperes into the macro, and the rail then follows the DC records below, self-heating included. The supply's overshoot must therefore stay below the lowest threshold, 1.80 V at 125 C.

![DC characteristic through 50 Ohm at the three corners](iv.png)

The threshold falls by about 5 mV per kelvin from -40 to 27 C and by about 3.5 mV per kelvin above. The 1 mA point is 1.805 V at 125 C and the fast corner, and 2.341 V at 27 C and the slow corner. The plot under Behavioural model gives it from -40 to 125 C.

![Leakage over temperature](leakage.png)

### Fast edges

The discharge rows use 2 ns edges, while a charged-device event is over in about 1 ns. The fast-edge bench (`benches/fast_edge.sp`) therefore fires a pulse in the manner of very-fast TLP, 5 ns long with 200 ps edges, from 50 Ohm into the unpowered rail. Its open-circuit level is set so that about 1 or 2 A flows into the conducting clamp, and each level runs once into the bare macro and once with the domain's 100 pF. Besides the peak rail and the rail 1 and 2 ns after the pulse starts, the bench prints two times, both counted from the start of the pulse:

| Time | The moment at which |
|---|---|
| Half the line current | the array's collectors (Q1 and the 20 units) first carry half the current in the 50 Ohm line |
| Trigger | Q1's emitter current into B2 first reaches half its mean over the pulse's last nanosecond (4 to 5 ns), where Q1 holds the array on |

The figures below come from the fast-edge bench of the CI run named under Results, extracted leaves, each corner at its own temperature. The line current is the mean from 4 to 5 ns.

| Corner | Level, rail | Line current | Peak rail | Rail at 1 ns | Rail at 2 ns | Half the line current | Trigger |
|---|---|---|---|---|---|---|---|
| slow, -40 C | 1 A, bare | 0.99 A | 4.15 V | 4.07 V | 3.93 V | 38 ps | 1396 ps |
| slow, -40 C | 1 A, 100 pF | 0.99 A | 4.08 V | 4.07 V | 3.99 V | 469 ps | 1741 ps |
| slow, -40 C | 2 A, bare | 1.96 A | 5.98 V | 5.52 V | 5.46 V | 26 ps | 812 ps |
| slow, -40 C | 2 A, 100 pF | 1.96 A | 5.85 V | 5.85 V | 5.45 V | 336 ps | 1123 ps |
| typical, 27 C | 1 A, bare | 1.00 A | 3.88 V | 3.82 V | 3.68 V | 35 ps | 1524 ps |
| typical, 27 C | 1 A, 100 pF | 1.00 A | 3.83 V | 3.82 V | 3.75 V | 442 ps | 1847 ps |
| typical, 27 C | 2 A, bare | 1.97 A | 5.55 V | 5.28 V | 5.11 V | 25 ps | 967 ps |
| typical, 27 C | 2 A, 100 pF | 1.97 A | 5.46 V | 5.45 V | 5.10 V | 321 ps | 1247 ps |
| fast, 125 C | 1 A, bare | 1.00 A | 3.55 V | 3.50 V | 3.34 V | 32 ps | 1531 ps |
| fast, 125 C | 1 A, 100 pF | 1.00 A | 3.50 V | 3.50 V | 3.42 V | 407 ps | 1833 ps |
| fast, 125 C | 2 A, bare | 1.98 A | 5.07 V | 4.94 V | 4.68 V | 23 ps | 1054 ps |
| fast, 125 C | 2 A, 100 pF | 1.98 A | 5.00 V | 5.00 V | 4.67 V | 303 ps | 1306 ps |

The two times are far apart because the array does not wait for the trigger. Into the bare macro the edge pushes current through the array's collector-base capacitance into its bases, and once the rail is above about 2 V, well past the card's 1.6 V, the units' base current reverses, which marks avalanche multiplication in their collector-base junctions. The array then holds itself on and carries half the line current 23 to 38 ps after the start. With 100 pF the capacitor takes the edge, and the same point comes at 300 to 470 ps, once the capacitor has charged to the array's avalanche level. These figures extrapolate the card's avalanche term, as the discharge figures do.

The trigger is slower. GATE lags the rail as in a discharge, so MP is on at once and pulls DRIVE up, but Q1 can feed B2 only when BASE stands one V_BE above B2, and the emitter ballast holds B2 about 2 V up at 1 A. DRIVE therefore has to climb through MP's stack to within a few tenths of a volt of the rail, and Q1 conducts 0.8 to 1.05 ns after the start at 2 A and 1.4 to 1.55 ns at 1 A into the bare macro. The 100 pF adds about 0.3 ns. Once Q1 conducts, the rail falls from the level at which the array holds itself on towards the level at which Q1 drives it, for example from a 5.55 V peak to 5.11 V at 2 ns (2 A, bare, typical).

For a charged-device event the clamp is therefore an avalanche-held array, not a triggered one. It conducts within the edge and holds the rail at 3.5 to 4.15 V at 1 A and 4.9 to 6.0 V at 2 A through the first nanosecond. At 2 A that is above the 4.5 V that the discharge rows allow the thin oxide under 100 ns pulses. The oxide is expected to stand more under a 1 ns pulse, but the kit gives no figure for it, so we give the macro no CDM rating. The domain's 100 pF lowers the peak by only 0.05 to 0.13 V, and mostly delays the moment at which the array takes over.

A later transient-triggered path has to drive B2 within the edge, about a nanosecond sooner than the level trigger, so that the array is driven before the rail reaches its avalanche level. What it can gain is the step between the two levels, 0.2 to 0.5 V between the peak and the rail at 2 ns in the bare runs, and an array that no longer rests on the card's extrapolated avalanche term. It has to do so without the standby current or gate leakage that made us avoid an RC timer (see Why a junction string and a resistor).

### Transmission-line pulse

ESD engineers read a clamp first from its TLP curve. The TLP bench fires a ladder of 18 pulses into the unpowered rail with the domain's 100 pF, each 100 ns long with 2 ns edges from a 50 Ohm source, and resets the circuit to the unpowered state before each one. The quasi-static rail and current of a level are their averages from 70 to 90 ns, as in the TLP test method standard (ANSI/ESD STM5.5.1). After each pulse a supply that can sink holds the rail at 1.32 V, and the clamp current from 1 to 1.1 us after the pulse's end stands in for the spot leakage that a tester reads between pulses. The whole ladder runs in one ngspice run for each corner, at the corner's temperature.

The target currents are evenly spaced on a log scale from 0.1 mA to 2 A, twice as densely above 0.5 A. Below a few milliamperes the rail moves far more than the drop across the source's 50 Ohm, so no fixed table of open-circuit levels reaches 0.1 mA at every corner. The bench therefore sets each level from the two levels above it, and the currents it measures, not the targets, are the points of the curve. They run from 0.12 to 0.14 mA up to 2 A.

The pulsed curve is not the DC curve. GATE's time constant is about 240 ns, so within a pulse GATE stays far below the rail and MP is fully on at every level, whatever the detector would decide in DC. The points therefore lie on the driven characteristic, which rises monotonically with no snap. At 1 mA the pulsed rail is 0.2 to 0.55 V below the DC curve through 50 Ohm, and the two meet near 0.5 A, where the array's series resistance sets the rail. At the lowest levels the array is still off and Q1 alone carries the current into Rb2. The rail is then MP's small drop, the output diode, Q1's base-emitter junction and the drop across Rb2's 330 Ohm, and the array takes over once B2 reaches its turn-on. For example, at 0.25 mA and the typical corner the rail is 1.52 V with B2 at 81 mV. The trigger and holding voltages belong to the DC curve and stay with the threshold and holding benches.

![TLP and DC curves at the three corners, with the hottest array device's rise](tlp.png)

| Figure | slow, -40 C | typical, 27 C | fast, 125 C |
|---|---|---|---|
| Quasi-static rail at 1 mA | 2.059 V | 1.861 V | 1.585 V |
| Quasi-static rail at 10 mA | 2.524 V | 2.309 V | 1.970 V |
| On-resistance, least-squares slope from 0.5 to 1.5 A | 1.460 Ohm | 1.388 Ohm | 1.298 Ohm |
| Current at which the hottest array device rises 100 K | 0.743 A | 0.793 A | 0.879 A |
| Clamp current from 1 us after a pulse, largest over the ladder | 0.68 nA | 0.091 nA | 0.26 nA |
| Lowest and highest quasi-static current | 0.118 mA and 1.993 A | 0.126 mA and 2.000 A | 0.139 mA and 2.009 A |

These figures come from the TLP bench of the CI run named under Results, extracted leaves, and the DC curves in the plot from the model bench of the same run, each at the corner's own temperature. The clamp current after a pulse has a project row of at most 1 uA at every corner, and the other figures are reported without a limit. The rails at 1 and 10 mA are interpolated along log current between the two levels that bracket them, and the 100 K point on log-log axes. The 100 K is the bound that the 0.5 A pulse is held to at 27 C. From about 0.6 A the busiest emitters carry more than the HBT card's 3 mA (2.6 mA at 0.5 A in the discharge bench), so the on-resistance and the top levels extrapolate the card. The bench writes its ladder into its run folder as `tlp.csv`, with the open-circuit level, the quasi-static rail and current, the hottest rise and the release current of each level, and `make plots` draws it from there.

## Results

All figures in this table come from `signoff run signoff/katydid.toml` in the last CI run, `.ci/run` on a clean clone of commit 094f8f9 (2026-12-25). Every leaf is drawn, so "extracted" in the column "View" means Magic's extractions of the detector, trigger, output diode, unit and drive cells, the layout script's own netlist of the reverse diode leaf, and the array's and the top cell's metal as the resistors and capacitors that the layout script computes from the drawn shapes with the kit's typical sheet and via resistances and nominal capacitances. Magic's extraction gives capacitance only. "Model" means the Verilog-A model, one card for each corner fitted from the same netlists at -40, 27 and 125 C. The records and the plots come from `make records`, `make leakage-temp` and `make plots`, run on the clone of the same CI run after it, except for the layout plots, which `make layout-plots` draws from the layout alone.

| Parameter | Condition | Worst | Limit | View |
|---|---|---|---|---|
| Supply leakage | 1.2 V, 27 C, typical | 0.14 nA | at most 10 nA | extracted |
| Supply leakage | 1.32 V, 125 C, every corner | 64.7 nA (fast) | at most 100 nA | extracted |
| Supply leakage, project bound | 1.32 V, 125 C, every corner | 64.7 nA (fast) | at most 65 nA | extracted |
| Supply leakage, stretch | 1.32 V, 125 C | 64.7 nA (fast), missed | at most 20 nA | extracted |
| 1 mA threshold | 125 C, fast | 1.805 V | at least 1.45 V | extracted |
| 1 mA threshold | 125 C, fast, 20 mismatch samples | 1.798 V | at least 1.45 V | extracted |
| 1 mA threshold | 27 C, slow | 2.341 V | at most 2.6 V | extracted |
| 1 mA threshold | 27 C, slow, 20 mismatch samples | 2.349 V | at most 2.6 V | extracted |
| Rail, 10 ns to the pulse's end | 0.5 A, 27 C, every corner | 3.05 V (slow) | at most 3.5 V | extracted |
| Rail, 10 ns to the pulse's end | 0.5 A, 27 C, 8 mismatch samples | 2.95 V (typical) | at most 3.5 V | extracted |
| Rail, 10 ns to the pulse's end | 0.5 A, -40 C | 3.16 V (slow) | reported | extracted |
| Rail, 10 ns to the pulse's end, stretch | 1 A, 27 C | 3.81 V (slow) | at most 4 V | extracted |
| Clamp current from 1 us after the pulse | rail at 1.32 V, -40, 27 and 125 C | 0.27 nA | at most 1 uA | extracted |
| Clamp current from 1 us after a 10 ns power-up step | every corner | 1.8 nA (slow) | at most 1 uA | extracted |
| The same with worst-case resistors (hot crossing) | fast MOS and HBT, 125 C | 4.0 nA | at most 1 uA | extracted |
| Peak clamp current during a 0.1 ms ramp | every corner | 0.22 nA | at most 1 uA | extracted |
| Phase margin at BASE | scan from below the threshold to 0.5 A | 72.8 deg (fast) | at least 45 deg | extracted |
| Phase margin at B2 | the same scan | 50.9 deg (typical) | at least 45 deg | extracted |
| Rail swing with a held 50 Ohm source | 20 levels, 27 and 125 C | 5.2 mV | at most 50 mV | extracted |
| Lowest rail of the fired clamp | 125 C, DC through 50 Ohm | 1.805 V (fast) | at least 1.6 V | extracted |
| Self-heating of an array device | 0.5 A, 27 C | 65 K (slow) | at most 100 K | extracted |
| Self-heating of an array device | 0.5 A, 27 C, 8 mismatch samples | 93 K (typical) | at most 100 K | extracted |
| Emitter current of an array device | 0.5 A, 27 C, 8 mismatch samples | 37.8 mA (typical) | at most 42 mA | extracted |
| Collector of the array alone | 0.5 A forced in | 1.36 to 1.62 V | at most 1.85 V | extracted leaves |
| Whole-pulse peak, 0.5 A, unpowered rail | -40, 27 and 125 C, every corner | 3.75 V (slow, -40 C) | at most 4.5 V | extracted |
| Whole-pulse peak, 0.5 A, rail powered at 1.32 V | -40, 27 and 125 C, every corner | 4.46 V (slow, 27 C) | at most 4.5 V | extracted |
| Lowest rail, 10 ns to the end of a -0.5 A pulse | every corner | -0.96 V (slow) | at least -1.0 V | extracted |
| Clamp current from 1 us after the negative pulse | rail at 1.32 V | 3.2 nA (slow) | at most 1 uA | extracted |
| HBM network current at release | 1 and 4 kV, both polarities, 27 C | 0.012 mA (slow, -4 kV) | at most 1 mA | extracted |
| Clamp current from 1 us after an HBM release | the same | 7.1 nA (slow, -4 kV) | at most 1 uA | extracted |
| Self-heating in an HBM event | 1 kV, both polarities, 27 C | 76 K (slow) | at most 100 K | extracted |
| Self-heating in an HBM event | 4 kV, both polarities, 27 C | 362 K (slow), missed | at most 100 K | extracted |
| Clamp current from 1 us after any TLP pulse | 0.1 mA to 2 A, rail at 1.32 V | 0.68 nA (slow) | at most 1 uA | extracted |
| Rail at 0.5 A, model against transistors | every corner at its own temperature | 2.02 % (typical) | at most 10 % | model |
| The same at -40, 27 and 125 C | one card a corner | 0.65, 2.02 and 1.67 % | at most 10 % | model |
| The model's 1 mA threshold against the transistors' | -40, 27 and 125 C, one card a corner | 1.02, 0.22 and 1.05 % | at most 2 % | model |
| Rail in a -0.5 A pulse, model against transistors | every corner | 0.81 % (fast) | at most 10 % | model |
| The model's 1 mA threshold | 27 C, slow | 2.346 V | at most 2.6 V | model |
| Compiled model against its fitted equations | rail, threshold and standby, -40, 27 and 125 C, every corner | 1.0 mV, 0.57 mV, 0.018 % | at most 20 mV, 20 mV, 5 % | model |

The rows for the 65 nA leakage bound, the power-up step at the hot crossing, the cold threshold over mismatch, the held source, the fired clamp's lowest rail, self-heating, emitter current, the margin at B2, the array alone, the TLP release and the model's rows are the project's own. The 1 A figure asks each emitter for about 3.6 mA, above the 3 mA range of the kit's model card, so it extrapolates the card.

The 125 C leakage misses the 20 nA stretch goal. The split under Normal use shows why: the string alone carries 38.7 nA at the fast corner, and the array's collectors another 12.4 nA, so the stretch goal would need both a longer R_det, which the power-up step at the hot crossing does not allow, and a smaller array, which the 0.5 A pulse does not allow.

The margin at B2 is smallest on the trigger branch near 10 mA, where that loop crosses unity near 200 MHz. Past the rail's pole the phase is set by two paths from the rail into BASE: through MP, which lags, and through Q1's own collector-base capacitance and avalanche current, which does not. Q1 is therefore Nx = 8, twice what its current needs, and the margin is 50.9 degrees at the typical corner, 57.7 at the slow corner and 56.7 at the fast corner on the extracted leaves. Capacitance at BASE or B2 lowers the margin or delays the turn-on, as recorded in the design failures.

![Loop gain and phase at the worst scan points](loop.png)

## What extraction changes

With the sense leaves drawn, GATE carries 6.9 fF of wiring: 2.8 fF in the detector, 2.6 fF in the trigger (0.4 fF of it to VDD and 0.5 fF to DRIVE) and 1.6 fF on its route, against the 8 fF to VSS that was estimated before. `make compare` runs the threshold, discharge and power-up benches at every corner once on the leaves' schematics and once on their extractions, with the same generated metal in both, and prints the change. The figures below are from that target on the clone of the CI run on commit 558b870 (2026-12-24), whose leaves and metal are those of the run named under Results, at 27 C and 0.5 A unless stated.

| Figure | Corner | Schematic leaves | Extracted leaves |
|---|---|---|---|
| 1 mA threshold, 27 C | slow, typical, fast | 2.341, 2.301, 2.273 V | the same |
| 1 mA threshold, 125 C | slow, typical, fast | 2.003, 1.888, 1.805 V | the same |
| Rail from 10 ns, unpowered | slow, typical, fast | 3.048, 2.947, 2.867 V | 3.047, 2.947, 2.866 V |
| Rail from 10 ns, powered | slow, typical, fast | 3.054, 2.953, 2.873 V | 3.053, 2.952, 2.872 V |
| Whole-pulse peak, unpowered | slow, typical, fast | 3.49, 3.40, 3.31 V | 3.67, 3.58, 3.47 V |
| Whole-pulse peak, powered | slow, typical, fast | 4.23, 4.11, 3.97 V | 4.46, 4.34, 4.19 V |
| GATE at 90 ns, unpowered | slow, typical, fast | 0.80, 0.85, 0.95 V | 0.74, 0.79, 0.88 V |
| Release after a 10 ns power-up step | typical, fast | 468, 431 ns | 492, 458 ns |
| The same at the hot crossing | typical, fast | 625, 797 ns | 656, 853 ns |
| Clamp current 1 us after the step | slow, typical, fast | 1.1, 0.12, 0.27 nA | 1.8, 0.25, 0.31 nA |

The threshold and the rail from 10 ns do not move, because they are set by DC currents and by the array. GATE's extra capacitance makes it lag more, so it sits about 60 mV lower at 90 ns, and the clamp holds on for 23 to 56 ns longer after a power-up step. The whole-pulse peaks, which fall in the first 2 ns of the edge, rise by 0.15 to 0.20 V unpowered and by 0.22 to 0.24 V powered. We have not separated which of the extracted couplings between GATE, DRIVE and VDD sets that rise. The powered peak is now 36 mV under its 4.5 V bound at the slow corner. Compared with the earlier CI run, whose sense leaves carried the 8 fF estimate to VSS, the worst powered peak rose from 4.33 to 4.46 V and the hot-crossing release fell from 873 to 853 ns.

## The low collector breakdown

The npn13G2 is a fast SiGe transistor whose card states 1.6 V as its largest collector-emitter voltage and was fitted from 0.4 to 2.0 V. In standby the array sees at most 1.32 V with both of its bases held at VSS, BASE by MN and Rb1 and the array's base node B2 by Rb2. The fired clamp never sits below 1.805 V (125 C, fast corner, DC sweep through 50 Ohm), above the supply's 1.32 V at every corner, so a powered rail cannot hold a fired clamp on.

During a discharge the devices run past the card's range, and the figures below extrapolate its avalanche term. They come from the discharge bench of the CI run named under Results.

| Quantity | 0.5 A, 27 C, typical | Worst case |
|---|---|---|
| Largest VCE of an array device, in the first nanoseconds | at most the rail's peak, 3.58 V | at most 3.75 V (slow, -40 C), see below |
| Largest emitter current of a device | 36.2 mA, 2.6 mA an emitter | 37.8 mA over 8 mismatch samples |
| Self-heating of a device | 63.3 K | 65 K (slow, 27 C), 67 K (slow, -40 C), 93 K over 8 mismatch samples at 27 C |
| Largest voltage across MP's gate oxide | 3.10 V | 3.25 V (slow, -40 C) |
| Largest VCE of an array device, rail powered at 1.32 V | at most the rail's peak, 4.34 V | at most 4.46 V (slow, 27 C), see below |
| Largest voltage across MP's gate oxide, rail powered | 2.65 V | 2.78 V (slow, 27 C) |

The bench's own VCE figure is taken from each device's static power during the edge, where charge currents can mislead it. On the drawn macro it reads above the rail's own peak in most runs, for example 4.02 V against a 3.58 V peak (typical, 27 C) and 9.71 V against 4.46 V on the powered rail (slow, -40 C). With the sense leaves as schematics it did so only on the powered rail at the fast corner (6.09 V at 27 C). These readings are not a device voltage, and the table above gives the rail's peak instead, which bounds every VCE because each collector sits below VDD and each emitter above VSS. The figure was not mended and is left as printed.

The self-heating is the rise of each device's own thermal node. Heat spreads about 3 um in 100 ns in silicon, while the units sit 9.9 um apart, so a unit warms its neighbours by well under 1 K during the pulse. That is an estimate from the diffusion length, not a simulation.

## Behavioural model

`model/katydid.va` is a Verilog-A model of the macro between VDD and VSS for OpenVAF and ngspice. `make model` compiles it into `build/model/katydid.osdi`. The model bench fits one card for each corner from the leaves of the sign-off run and writes it as `katydid_card.spice` in its run folder, and `make records` leaves the three cards in `build/records/model_<corner>/spec/model/<corner>/`. A card is placed with `NCLAMP VDD VSS katydid_card` after `pre_osdi build/model/katydid.osdi`.

The model has four inner nodes, GATE, the array's lumped base B, its collector CI behind the series resistance, and the reverse diode's anode A behind its own. Its currents are these, with V_t the thermal voltage, T the temperature, T_0 = 300.15 K and ΔT = T - 27 C. Every parameter is given at 27 C.

| Branch | Law | Fitted from |
|---|---|---|
| R_det, VDD to GATE | V(VDD, GATE)/R(T), R(T) = r_det (1 + tc1_det ΔT + tc2_det ΔT²) | R_det alone at 0.5 V, eight temperatures |
| String, GATE to VSS | is_str(T) (exp(V_G/(n_str nf_str V_t)) - 1) | the string alone, 1 nA to 0.1 mA, eight temperatures |
| Gate tunnelling, GATE to VSS | i_gox (V_G/1.2) exp((V_G - 1.2)/v_gox) | standby current at least 0.4 V below each threshold, at -40, 27 and 125 C |
| Trigger, VDD to B | I = k_trig s², s = w ln(1 + exp(x/w)), x = V(VDD, GATE) - vtp - tc_vtp ΔT - tc2_vtp ΔT², w = s_trig T/T_0, limited as I/(1 + I/i_trig_max) | the macro's I-V and its thresholds |
| Keeper, B to VSS | i_keep (V_G/1.2)² tanh(V_B/v_keep) | the same |
| Array, CI to VSS | I_C = is_arr(T) (exp(V_B/(nf_arr V_t)) - 1), is_arr(T) with eg_arr and xti_arr | B2 against the clamp current, 0.1 to 20 mA, at -40, 27 and 125 C together |
| Base, B to VSS | I_C (1 + I_C/ikf)/beta + ise (exp(V_B/(ne V_t)) - 1) + V_B/r_b, and the charge c_b V_B + tf I_C | the macro's I-V |
| Avalanche feed, CI to B | a_av exp(-b_av (1 + tc_bav ΔT)/V_CI) I_C, for I_C > 0 only | the same |
| Series drop, VDD to CI | r_on (1 + tc_ron ΔT) I (1 + I/i_heat), the last term standing for self-heating | the same |
| Leakage, VDD to VSS | i_leak (V/1.2) exp(ea_leak (T/T_0 - 1)/V_t) | standby current with the gate tunnelling |
| Reverse diode, VSS to A to VDD | V(VSS, A)/r_rev and is_rev(T) (exp(V(A, VDD)/(n_rev V_t)) - 1), is_rev(T) with eg_rev = 1.11 eV and xti_rev = 3 | `katydid_reverse` alone, forward to about 1 A, and its leakage at 1.32 V and 125 C; r_rev then takes the top cell's metal from the whole macro's forward sweep above 50 mA |

MN's gate sits on TAP, the string's lowest junction, which carries a third of GATE while the string conducts. The keeper's law still reads GATE, and the fitted i_keep takes up the factor, while the tunnelling term now stands for MP's stack alone, because from TAP the keeper's gate draws almost nothing. No single function of the rail gives both the trigger branch and the holding branch, so the snap comes from the base node, its bleed and the avalanche feed. The model uses continuous constructs only.

The fit runs in the model bench, one corner at a time, with scipy's least squares, and gives one card for the corner at every temperature. Whatever temperature signoff sets for the run, it reads sweeps at -40, 27 and 125 C at the corner's process: the macro's DC characteristic through 50 Ohm from below the threshold to 1 A, the clamp's characteristic with GATE held at VSS (as in a discharge, when GATE lags), direct supply sweeps for the thresholds and the standby current, and the transistors' 0.5 A pulse. The array's junction law (is_arr, nf_arr, eg_arr, xti_arr) comes first, from B2 against the clamp current at the three temperatures in one linear least-squares fit, and the clamp's other parameters, the temperature coefficients tc_vtp, tc2_vtp, tc_bav and tc_ron among them, are then fitted to all three temperatures together. The DC curves fix only the trigger's current less the bleed's, so the largest current that Q1 put into B2 during the three pulses is the floor of i_trig_max. The clamp's parameters are lumped and effective. They need not match any single device: r_b comes out near 50 Ohm at every corner, and beta sits on its lower bound of 5, so the bleed and the keeper carry the base current that a larger beta would leave to the collectors. The fitted tc_ron is 2.0e-3 per kelvin at every corner and tc_bav -0.8e-3 to -1.0e-3 per kelvin. The remaining parameters are set, not fitted: c_gate 80 fF, c_b 2 pF and tf 1 ps are estimates, and n_str = 3, xti_str = 3, ne = 2 and v_keep = 0.1 V are fixed by the circuit's form.

The bench then runs the compiled model in the discharge bench's conditions and in direct supply sweeps at -40, 27 and 125 C and compares its rail and threshold with the transistors' at each, and does the same for a -0.5 A pulse at the corner's own temperature, where the rail is set by the reverse diode. The diode is fitted at 27 C and carries its own gap law, and its leakage is fitted at 125 C only, because at 27 C the transistors' 2.7 pA is mostly ngspice's default gmin across the two junctions. It also holds the compiled model against its own fitted equations, the rail along the conducting branch, the threshold and the standby current, at each of the three temperatures. The bench prints every figure before it judges any, so a slip in the model file still leaves the figures to read. The figures below come from the model bench of the CI run named under Results, one card a corner.

![The model's threshold and rail from -40 to 125 C against the transistors](model_temp.png)

| Corner | Temperature | Threshold, model | Transistors | Error | Rail at 0.5 A, model | Transistors | Error |
|---|---|---|---|---|---|---|---|
| slow | -40 C | 2.668 V | 2.694 V | 0.96 % | 3.137 V | 3.157 V | 0.65 % |
| slow | 27 C | 2.346 V | 2.341 V | 0.22 % | 2.988 V | 3.047 V | 1.94 % |
| slow | 125 C | 2.012 V | 2.003 V | 0.40 % | 2.845 V | 2.893 V | 1.67 % |
| typical | -40 C | 2.630 V | 2.657 V | 1.02 % | 3.063 V | 3.071 V | 0.25 % |
| typical | 27 C | 2.298 V | 2.301 V | 0.12 % | 2.887 V | 2.947 V | 2.02 % |
| typical | 125 C | 1.902 V | 1.888 V | 0.75 % | 2.718 V | 2.755 V | 1.34 % |
| fast | -40 C | 2.612 V | 2.630 V | 0.70 % | 2.992 V | 2.995 V | 0.11 % |
| fast | 27 C | 2.276 V | 2.273 V | 0.13 % | 2.812 V | 2.866 V | 1.89 % |
| fast | 125 C | 1.824 V | 1.805 V | 1.05 % | 2.619 V | 2.648 V | 1.10 % |

The project's rows hold the threshold within 2 % and the rail within 10 % at each of the three temperatures at every corner, and the locked row the rail at the corner's own temperature. The threshold is the DC 1 mA point of a direct supply sweep, and the rail the peak from 10 ns to the end of the 0.5 A pulse.

| Corner | Standby at the corner's supply and temperature, model | Transistors | Branch rms error | Lowest rail in a -0.5 A pulse, model | Transistors | Error | Reverse diode leakage at 1.32 V, 125 C, model | Transistors |
|---|---|---|---|---|---|---|---|---|
| slow, -40 C, 1.08 V | 0.072 nA | 0.073 nA | 85 mV | -0.967 V | -0.961 V | 0.62 % | 3.89 nA | 3.46 nA |
| typical, 27 C, 1.2 V | 0.144 nA | 0.138 nA | 86 mV | -0.879 V | -0.879 V | 0.03 % | 3.89 nA | 3.46 nA |
| fast, 125 C, 1.32 V | 63.0 nA | 64.7 nA | 64 mV | -0.744 V | -0.750 V | 0.81 % | 3.89 nA | 3.46 nA |

The branch rms error is taken over the conducting branch at all three temperatures. It was 46 to 56 mV when each card was fitted at one temperature, and one card for three temperatures costs some of that. The compiled model lies within 1.0 mV of its equations on the rail, 0.57 mV on the threshold and 0.018 % on the standby current, the largest over the three temperatures and the three corners.

The model follows the conducting branch within a few tens of millivolts rms but does not reproduce the transistors' fold between the trigger and holding branches, which it smooths over. Its rail at 0.5 A bends up below about -20 C. The transistors' pulse was run only at -40, 27 and 125 C, so whether they bend the same way between those points was not run, and between them the plot gives the model alone.

### Records

`make records` runs the model beyond what CI runs, from each corner's card of a fresh model bench run. The I-V through 50 Ohm runs to 2 A at the corner's own temperature, and these are DC points, so at 1.5 and 2 A they include the steady-state self-heating that `i_heat` carries, which a 100 ns pulse does not reach. The threshold, the rail at 0.5 A and the standby current at 1.32 V run from -40 to 125 C in 5 K steps, each from the one card of its corner. The figures below are from `make records` and `make leakage-temp`, run on the clone of the CI run named under Results after that run (2026-12-25). No record missed its check (the model's threshold at least 1.45 V at 125 C and the fast corner, at most 2.6 V at 27 C and the slow corner).

| Corner | Rail at 0.5 A, DC | 1 A | 1 A, transistors | 1.5 A | 2 A | Threshold from -40 to 125 C, model | Rail at 0.5 A, pulse, -40 to 125 C, model |
|---|---|---|---|---|---|---|---|
| slow, -40 C | 3.131 V | 3.872 V | 3.850 V | 4.948 V | 6.379 V | 2.668 to 2.012 V | 3.137 to 2.845 V |
| typical, 27 C | 2.875 V | 3.592 V | 3.601 V | 4.643 V | 6.043 V | 2.630 to 1.902 V | 3.063 to 2.718 V |
| fast, 125 C | 2.599 V | 3.317 V | 3.273 V | 4.377 V | 5.794 V | 2.612 to 1.824 V | 2.992 to 2.619 V |

The transistors' 1 A point comes from the same fit run at the corner's own temperature. The DC rail at 0.5 A differs from the pulse figures because the pulse's first nanoseconds are absent.

| Corner | Standby at 1.32 V, -40 C, model and transistors | 27 C | 125 C |
|---|---|---|---|
| slow | 0.089 and 0.096 nA | 0.26 and 0.24 nA | 26.7 and 39.8 nA |
| typical | 0.093 and 0.100 nA | 0.33 and 0.30 nA | 33.4 and 49.0 nA |
| fast | 0.117 and 0.108 nA | 0.43 and 0.40 nA | 63.0 and 64.7 nA |

At 125 C the slow and typical cards draw about a third less than the transistors, as the cards fitted at one temperature did before. The standby terms are fitted to standby points at least 0.4 V below each threshold at the three temperatures together, and the cause of that gap was not traced.

## Layout

![The drawn macro](macro.png)

The macro is 124.24 x 155.28 um (19,292 um2) inside its substrate-tie ring (`make layout`, plotted by `make layout-plots`). The clamp array takes the right-hand 76 um. The sense leaves stand in a column on its left, with the trigger level with the array's BASE pin, the detector above it and the output diode below it, so that BASE runs about 15 um. The reverse diode lies on its side under the array. The chip connects to two pins:

| Pin | Layer | Shape |
|---|---|---|
| VDD | TopMetal2 | the array's collector header along the top edge, carried over the sense column, 120.7 x 3.0 um |
| VSS | TopMetal1 | a band along the bottom edge over the reverse diode, joined to the array's emitter header, 114.6 x 10.9 um and 60.9 x 3.0 um |

`lef/katydid.lef` gives the outline, the two pins and every other shape on Metal1 to TopMetal2 as an obstruction, and `verilog/katydid.v` is the black box with the two inout ports. Both are typed out by the layout script, and CI checks that the committed copies equal what it draws.

| Leaf | Size | Drawn |
|---|---|---|
| `katydid_detector` | 30.1 x 48.9 um | R_det folded with 43 bends of 37.975 um, which the kit's model adds up to 1700 um, over the three string junctions in a row |
| `katydid_trigger` | 22.9 x 8.2 um | the four driver devices on one diffusion in an NWell tied to VDD, the keeper over a ptap |
| `katydid_outdiode` | 6.7 x 7.1 um | one npn13G2 in its tied ring |
| `katydid_reverse` | 13.1 x 37.1 um | the kit's `esd` PCell (`diodevss_2kv`) with PAD joined to its VDD ring |
| `katydid_unit`, `katydid_drive` | 36.5 x 9.9 um, 73.6 x 24.0 um | the array's unit and drive cell, described below |

GATE, TAP, DRIVE and BASE run on Metal3 tracks between the sense leaves and the array, with Metal2 stubs to the pins. VDD and VSS reach the sense leaves on Metal4 trunks at the column's left edge. The negative discharge's 0.5 A runs from the VSS band through Via2 to TopVia1 stacks that fill the reverse diode's Metal2 combs, and from the diode through a TopMetal1 island and a TopMetal2 foot to the bottom of the array's two VDDC plates. The layout script gives each new route a resistor from its drawn width and cuts and a capacitance from the kit's nominal area, fringe and overlap values (`netlist/katydid_metal.spice`). The diode's path comes to 0.10 Ohm of cuts, and the model bench measures 150 to 157 mOhm between the pins and the diode in all.

Every leaf passes the kit's DRC and matches its schematic in LVS on its own (`signoff run signoff/katydid_array.toml`), and so does the whole macro against the hand-written leaves with the array as its plain connectivity (`signoff run signoff/katydid_macro.toml`). Both runs are part of CI, and the project's own rule check on the whole macro counts no LU.b and no wide-metal spacing violation. Magic cannot read the kit's ESD diode, so the reverse diode leaf signs off on the layout script's netlist of it (the device and 23 fF of its metal), and the macro on its own extraction, put together by `make macro-netlist` from Magic's extractions of the other leaves, that netlist, and the generated array and top-cell metal. signoff holds both against their schematics and against half of Magic's capacitance, and the macro's comes to 1098 fF.

The kit's DRC deck with its density rules, run on the whole macro outside CI (`make density`, 2026-12-24, one part and one thread), found no violation but the global minimum densities, which the chip's fill must make up:

| Layer | Density | Kit's bounds |
|---|---|---|
| Activ | 13.1 % | 35 to 55 % |
| GatPoly | 1.3 % | at least 15 % |
| Metal1 to Metal5 | 13.5, 15.9, 21.2, 19.9, 18.6 % | 35 to 60 % |
| TopMetal1 | 49.6 % | 25 to 70 % |
| TopMetal2 | 48.3 % | 25 to 70 % |

![The drawn clamp array](array.png)

The array is two mirrored columns of ten units on either side of the Metal2 B2 spine, with the drive cell (Q1, Rb1 folded and Rb2) across the middle, in 76.3 x 130.1 um including its own substrate-tie ring. The drive row is 24 um high since Q1 grew to Nx = 8. Collectors rise to a TopMetal2 plate over each column and a header along the top, and emitters run through their ballast to a TopMetal1 plate and a header along the bottom. The array's own metal now carries its capacitance too (101 fF between the plates, 9.3 fF on the B2 spine), in `netlist/katydid_array.spice`.

## Open items

The array overheats in a 4 kV HBM event, so the macro is rated 1 kV (see Human-body model). The 125 C leakage misses the 20 nA stretch goal, and it meets the project's 65 nA bound with only 0.3 nA to spare at the fast corner. The discharge bench's VCE figure reads above the rail itself in most runs on the drawn macro and is not resolved. The model's one card a corner meets its rows at -40, 27 and 125 C, but its branch rms error rose to 64 to 86 mV and its beta sits on the fit's lower bound. The drawn macro leaves the global minimum densities to the chip's fill, and its sense column has room to spare, so a later layout could be smaller. Under 200 ps edges the array conducts by its own avalanche long before the level trigger acts (see Fast edges), so the macro has no CDM rating, and a later macro would add a transient-triggered path beside this level-triggered clamp.
