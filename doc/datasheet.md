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
 GATE ────┼──── gate ────┘ DRIVE ──►|── BASE ─────────► │ Q2 array x28  │
          │                  D_out      │               │ Rb1 Rb2 RE CF │
   3 npn13G2 junctions           MN keeper, gate TAP    └───────┬───────┘
          │                             │                       │ VSSC
 VSS ─────┴─────────────────────────────┴────────────── Rgnd ───┘
```

| Block | Devices | Size and reason |
|---|---|---|
| Detector | R_det, rhigh 0.5 x 1700 um | 5.5 MOhm typical, high enough that the string draws little at 125 C, short enough that GATE releases MP within 0.9 us of a power-up step |
| | three npn13G2, Nx = 1, collector tied to base | the rail level at which the string conducts sets the threshold; TAP is the top of the lowest junction |
| Trigger | MP, eleven sg13_lv_pmos 1.3/0.2 um in series | the fast path sets the powered peak, so MP gives up drive for off current; the drive left keeps the BASE loop's gain above unity in the stability scan |
| | MN keeper, two sg13_lv_nmos of 0.15/10 um in series, gates on TAP | holds BASE low in standby, weak enough that MP overrides it; one junction's drop on its gate costs almost no tunnelling |
| | CB, cmim 14.1 x 14.1 um, 0.3 pF, VDD to BASE | fires Q1 on discharge edges too slow for CF, where a powered rail leaves MP without overdrive; its size is bounded by the power-up step at the hot crossing |
| Output diode | one npn13G2, Nx = 1, as a diode from DRIVE to BASE | blocks BASE from pulling DRIVE |
| Drive cell | Q1, npn13G2 Nx = 8 | pre-driver into the array's bases (B2); its collector-base path from the rail into BASE holds the margin at B2 |
| | Rb1, rhigh 1 MOhm, folded | BASE bleed |
| | Rb2, rppd 330 Ohm | B2 bleed, stiff enough to keep the trigger in control up to about 120 mA |
| | CF, cmim 31 x 43.06 um, 2 pF, VDDC to B2 | the fast path: drives the array from the edge of a discharge, and fires it only where the rail rises faster than about 1.35 V/ns, because Rb2 needs 2.7 mA |
| Array | 28 units of npn13G2 Nx = 10, each with 28 Ohm of rppd (10/0.8 um) in its emitter | 18 mA a unit at 0.5 A, 1.8 mA an emitter; the ballast shares the current and steadies the fold |
| Reverse diode | the kit's `diodevss_2kv`, VDD and PAD on VDD | carries a negative discharge from VSS to VDD, about 3.5 nA at 125 C |
| Metal | Rrail 0.029 Ohm, Rgnd 0.037 Ohm, the reverse diode's cuts 0.10 Ohm, the sense routes 0.3 to 14.5 Ohm | computed by the layout script from the drawn widths and cuts, with the capacitance of the top cell's and the array's own metal |

The detector follows V_T = n·V_BE(I_T, T) + |V_TP| with I_T = |V_TP|/R_det. Below the threshold GATE sits within about 0.12 V of VDD, so MP is off, and MN, gated from the string's lowest junction, holds BASE at VSS. Once the string conducts, the drop across R_det reaches MP's threshold, MP feeds BASE through the output diode, and Q1 drives the array. During a discharge the edge reaches the array before the level path does, through CF, which puts C·dV/dt into B2 and turns the array on while DRIVE is still rising. In standby and during slow supply changes CF carries nothing, and the level path alone decides.

### Why a junction string and a resistor

A clamp for an always-on domain cannot afford the gate leakage of a large MOS capacitor, nor the standby current of an RC timer whose resistor has to hold a big driver off. We sense the rail level instead, as in the diode-string detection of Altolaguirre and Ker (Power-Rail ESD Clamp Circuit With Diode-String ESD Detection to Overcome the Gate Leakage Current in a 40-nm CMOS Process, section III). Three junctions and a resistor carry almost nothing below about 1.4 V at 125 C. A level detector also gives the clamp a DC characteristic that the integrator can read and that a model can fit.

### Why a base-triggered npn13G2 array

The kit has no SCR model and no device that clamps the positive polarity by itself, so the clamp is a bipolar array driven at its bases. Its ESD library does model pad diodes, the P+/N-well `diodevdd_2kv` and `diodevdd_4kv` and the N+/substrate `diodevss_2kv` and `diodevss_4kv`, but a diode forward-biased from VDD to VSS conducts near 0.7 V, below the supply, and a string long enough to stay off at 1.32 V and 125 C would carry the whole discharge through several junctions in series. The string's junctions and the output diode are npn13G2 base-emitter junctions with the collector tied to the base. Q1 lets MP supply only microamperes.

### Reverse diode

A negative discharge, VSS zapped positive against VDD, finds no low-resistance path through the array. The card puts 300 + 100·Nx Ohm behind each npn13G2's substrate node, about 85 Ohm for the whole array. The leaf `katydid_reverse` is therefore the kit's `diodevss_2kv` with both of its upper pins (VDD and PAD) on VDD, so that its N+/substrate and N-well/substrate junctions both conduct from VSS to VDD. In normal use and during a positive discharge both are reverse-biased, and their breakdown (11.3 V and 10 V in the kit's model) lies far above any rail that the clamp allows. The kit names this device for 2 kV. The macro's HBM rating is set lower by the array's self-heating in the positive polarity (see Human-body model), so one device is enough. The kit's ESD library has no process corners, so the diode is the same at every corner.

## Operation

### Normal use

At 1.2 V and 27 C the macro draws 0.17 nA at the typical corner. At 1.32 V and 125 C it draws up to 60.7 nA (fast corner), under the project's own bound of 65 nA and the specification's 100 nA. The leakage bench splits that current into its parts from the same transient, each averaged over the last 50 us of the hold. Magic renumbers a drawn leaf's MOS and resistors, so the detector and the trigger are taken whole, from the currents in their supply routes, while the npn13G2 devices and the reverse diode keep their names. The figures in this section come from the CI run named under Results, on the extracted leaves.

| Part at 1.32 V, 125 C | fast | typical | slow |
|---|---|---|---|
| detector (the string through R_det, and R_det's own leakage) | 38.7 nA | 29.8 nA | 23.1 nA |
| of which the string | 38.7 nA | 29.8 nA | 23.1 nA |
| trigger (MP's stack, the gates and junctions) | 4.95 nA | 1.62 nA | 0.52 nA |
| array collectors, 28 units and Q1 | 13.5 nA | 13.5 nA | 13.4 nA |
| reverse diode | 3.5 nA | 3.5 nA | 3.5 nA |
| rest | under 0.002 nA | under 0.002 nA | under 0.001 nA |
| supply | 60.7 nA | 48.4 nA | 40.5 nA |

The string's junction current through R_det is the largest share. The array's collector-substrate junctions come next and cost about 0.48 nA a unit of Nx = 10 at every corner, so a larger array for a higher HBM rating costs standby current at that rate. The keeper's gate sits one junction above VSS (TAP), where its thin oxide tunnels almost nothing, and MP's eleven short devices in series leak about half as much at R_det's standby drop as the four-device stack that the powered peak needed before the fast path. The specification's stretch goal of 20 nA is not reached.

During a 0.5 A pulse at 27 C and the typical corner, GATE is still at 0.95 V at 90 ns, charging through R_det, while DRIVE follows the rail at 2.91 V (discharge bench of the same run).

### Discharge

A discharge lifts VDD within 2 ns. CF puts the edge's C·dV/dt into B2 and the array starts to conduct within the rise. GATE is held back by the capacitance of MN's and MP's gates and recharges through R_det over a few hundred nanoseconds, so MP turns on as well and Q1 takes over the array's bases once DRIVE has risen. Q1 puts up to 5.7 mA into B2 in the first 2 ns (model bench, slow corner), against 9.6 mA with the four-device driver before the fast path and 1.8 mA with CF alone. The rail then settles near 2.95 V at 0.5 A (typical, 27 C). After the pulse the rail falls to 1.32 V, GATE follows, and the bleeds turn the Darlington off. From 1 us after the pulse the clamp draws at most 1.2 nA at every corner and temperature. CB, the trigger's own capacitor from the rail to BASE, also lifts BASE during the edge, and Q1 then adds to what CF puts into B2.

![Rail and clamp current during a 0.5 A pulse](discharge.png)

### Power-up

A power-up step looks to the detector like the start of a discharge. GATE lags the rail behind R_det, so a 10 ns step from 0 to 1.32 V lets the clamp conduct for a few hundred nanoseconds. The power-up bench prints when the clamp current last falls below 1 uA: 406 ns at the typical corner, 487 ns at the fast corner and 220 ns at the slow corner, which runs at -40 C (CI run named under Results, extracted leaves). A 10 ns step rises at 0.13 V/ns, a tenth of the slew at which CF fires the array, but CB lifts BASE through Rb1's 1 MOhm at any slew, so the clamp draws up to 0.8 to 1.3 mA during the step. GATE's time constant grows with the square of R_det's length, so the bench runs the step a second time with the resistors at the kit's worst-case sheet, which at the fast corner is the hot crossing (ff MOS, bcs HBT, wcs resistors, 125 C). There the clamp lets go at 902 ns and draws 89 nA at 1 us, against the 1 uA that the specification allows from 1 us, and this is a row of the project's own. The release time and the peak current during the step (1.18 mA) are reported rows as well, because they are what bounds CB: without it the clamp let go at 730 ns, and 0.5 pF left 0.57 uA at 1 us (see the design failures). During a 0.1 ms ramp the clamp current peaks at 1.59 nA at the slow corner (-40 C), and at 1.45 and 1.47 nA at the typical and fast corners, the junctions' charging current at 13.2 V/ms (`signoff sim` of the power-up bench at the three corners on commit 6dfb180 (2026-12-25, no mismatch samples), extracted leaves).

### Discharge on a powered rail

The specification's discharge starts from an unpowered rail, where GATE sits at 0 V and MP gets the whole rail as overdrive at once. On a powered rail GATE has settled next to VDD (at 27 C R_det carries well under 1 nA), so during the pulse's edge MP's overdrive is about 1.3 V smaller and DRIVE rises later. The discharge bench therefore runs a second condition in the same run: the supply at 1.32 V behind a diode that sources but cannot sink, 3 us for GATE to settle, then the same 0.5 A pulse. From 10 ns the powered rail starts higher, and its peak from 10 ns to the pulse's end lies 29 to 79 mV above the unpowered one, most at 125 C and the fast corner, and reaches at most 3.17 V (slow corner, -40 C). These two figures come from the discharge bench of the CI run on commit 3735c23 (2026-12-25, extracted leaves).

Without the fast path the level path alone fired the array, about 1.6 to 1.7 ns into the edge once DRIVE had climbed through MP's stack, and by then the pulse had lifted a powered rail 1.32 V further. The powered peak was 4.46 V at the slow corner against 3.67 V unpowered (CI run on 094f8f9), 36 mV under the 4.5 V bound, and MP could not give up drive. CF now puts C·dV/dt into B2. Rb2 holds B2 with 330 Ohm, so the capacitor turns the array on only where its current passes about 2.7 mA, which for 2 pF is a rail rising at 1.35 V/ns. The 0.5 A pulse lifts the rail about twice as fast through the domain's 100 pF, and the array then starts to conduct within the edge, whatever MP is doing. On the powered rail DRIVE is still at 0.73 to 1.10 V when the array carries half the pulse current.

The bench prints when the array first carries half the pulse current, counted from the start of the pulse, with the rail and DRIVE at that moment, and the peak over the whole pulse, in both conditions. The figures below come from the discharge bench of the CI run named under Results, extracted leaves, 0.5 A.

| Corner, temperature | Fires, unpowered | Rail, DRIVE then | Peak, unpowered | Fires, powered | Rail, DRIVE then | Peak, powered |
|---|---|---|---|---|---|---|
| slow, -40 C | 1.55 ns | 2.39 V, 1.47 V | 3.14 V | 1.31 ns | 3.17 V, 0.73 V | 3.26 V |
| slow, 27 C | 1.52 ns | 2.28 V, 1.22 V | 3.05 V | 1.26 ns | 3.02 V, 0.76 V | 3.16 V |
| slow, 125 C | 1.48 ns | 2.11 V, 0.95 V | 2.91 V | 1.18 ns | 2.79 V, 0.79 V | 3.01 V |
| typical, -40 C | 1.51 ns | 2.37 V, 1.44 V | 3.05 V | 1.30 ns | 3.18 V, 0.82 V | 3.20 V |
| typical, 27 C | 1.49 ns | 2.25 V, 1.20 V | 2.95 V | 1.25 ns | 3.02 V, 0.88 V | 3.06 V |
| typical, 125 C | 1.44 ns | 2.07 V, 0.93 V | 2.77 V | 1.16 ns | 2.78 V, 0.80 V | 2.89 V |
| fast, -40 C | 1.47 ns | 2.35 V, 1.44 V | 2.97 V | 1.30 ns | 3.22 V, 1.10 V | 3.24 V |
| fast, 27 C | 1.45 ns | 2.23 V, 1.21 V | 2.86 V | 1.24 ns | 3.05 V, 0.91 V | 3.06 V |
| fast, 125 C | 1.41 ns | 2.03 V, 0.94 V | 2.66 V | 1.15 ns | 2.78 V, 0.82 V | 2.79 V |

The powered peak now lies within 0.27 V of the unpowered one (fast corner, -40 C), and both stay at most 3.26 V (slow, -40 C). With the array of 28 units and CB the unpowered rail fires 0.03 to 0.1 ns sooner than in the CI run on e9a0937. The unpowered rail reaches its peak after the firing moment, near the end of the edge. The whole-pulse peak, edge included, is held below 4.5 V in both conditions at every corner and at -40, 27 and 125 C, and below 3.6 V by a second pair of rows that the fast path sets. The 4.5 V bound protects the domain's thin gate oxide. The kit gives no transient breakdown for it. Altolaguirre and Ker measured about 5 V under 100 ns pulses for the comparable thin oxide of their 40 nm process (section IV), and the kit's lv MOS cards give an oxide of 2.24 nm, so we keep 10 % below that. The 3.6 V rows hold what the capacitor buys, and they catch a capacitor whose upper plate has slipped onto VSS (planted fault `fast_path_on_vss`). With the old four-device driver that slip gave 4.37 V powered and 3.65 V unpowered at the slow corner and 27 C, both under 4.5 V (signoff sim of the discharge bench on the patched layout, 2026-12-25), and with the eleven-device driver it gave 4.53 to 5.20 V powered (faults stage of the CI run on e9a0937). CB now covers most of that slip: it gives 3.54 V powered (slow corner, -40 C, `signoff sim` of the discharge bench on the patched copy), so the planted fault is caught by a row on the drive cell's own coupling from the rail into B2, at least 1.5 pF, which the model bench measures for its fast path (1.82 to 2.22 pF, and 0.011 pF with the slip).

The capacitor's size was read from the schematic at the slow corner. The peak stops falling at about 1.5 pF (3.160 V unpowered and 3.159 V powered at 27 C, 3.254 and 3.280 V at -40 C), while 1 pF still left 3.31 V on the powered rail. 2 pF gives a little more on the fast edges and at -40 C (3.249 and 3.256 V), and a larger one would bring the slew at which it fires the array closer to that of the supply's own steps. The capacitor adds a Miller path from the rail around the array, which raised the margin at B2 from 50.9 to 53.1 degrees with the old driver (typical corner). A capacitor at BASE, by contrast, makes the powered peak much worse (0.8 pF gave 11.7 V), and a MIM capacitor from GATE to VSS slows GATE after a power-up step (see the design failures).

With the edge taken by CF, MP became eleven 1.3/0.2 um devices in series in place of four 1.3/0.3 um devices, and its share of the standby current at 125 C fell from 10.1 to 5.0 nA (fast corner). The drive that is left is set by the BASE loop, whose gain at the fast corner must still reach unity in the stability scan. Longer devices lose channel conductance faster than off current, and several stacks of 1 um devices never reached unity there (see the design failures).

### Discharge over edge rates

CF fires the array only where the rail rises faster than about 1.35 V/ns. The specification's 2 ns edge is well past that, but a discharge with a slower edge can rise just under it, and on a powered rail the level path then has to fire the array with GATE starting near VDD. Before the trigger had its own edge capacitor, the powered peak at the slow corner and -40 C was 3.39, 4.15, 3.79, 3.59 and 3.43 V at rise times of 10, 20, 35, 50 and 70 ns, against 3.26 V at 2 ns (signoff sim of the edge-rate bench on the array of 28 units, extracted leaves). The trigger therefore has CB, 0.3 pF of cmim from VDD to BASE. Rb1 holds BASE with 1 MOhm, so even a slow edge lifts it, and Q1 multiplies what it gets into B2. The choice between this and a larger CF is in the design failures.

The edge-rate bench (`benches/edge_rate.sp`) fires the discharge bench's pulse, 0.5 A from 50 Ohm with a 100 ns flat top into the domain's 100 pF, with rise and fall times of 10, 20, 35, 50, 70 and 100 ns, unpowered and on a rail powered at 1.32 V, at every corner and at -40, 27 and 125 C. Its windows follow the edge: the peak is taken from the pulse's start to the end of its fall, the hold supply steps up 2 ns after the fall, and the clamp current is read from 1 to 2 us after it. The figures below are the worst over the three corners and temperatures, from the edge-rate bench of the CI run named under Results, extracted leaves.

| Rise and fall | Peak, unpowered | Peak, powered | Powered fires after | Clamp current from 1 us, worst |
|---|---|---|---|---|
| 10 ns | 3.14 V (slow, -40 C) | 3.37 V (slow, -40 C) | 2.8 to 3.3 ns | 1.14 nA |
| 20 ns | 3.14 V (slow, -40 C) | 3.30 V (slow, -40 C) | 10.1 to 10.4 ns | 1.03 nA |
| 35 ns | 3.14 V (slow, -40 C) | 3.26 V (slow, -40 C) | 17.6 to 18.2 ns | 0.89 nA |
| 50 ns | 3.14 V (slow, -40 C) | 3.22 V (slow, -40 C) | 25.1 to 25.9 ns | 0.78 nA |
| 70 ns | 3.15 V (slow, -40 C) | 3.18 V (slow, -40 C) | 35.1 to 36.2 ns | 0.71 nA |
| 100 ns | 3.15 V (slow, -40 C) | 3.15 V (slow, -40 C) | 50.0 to 51.7 ns | 0.68 nA |

Project rows hold both peaks at most 3.6 V and at most 4.5 V, and the clamp current at most 1 uA, at every edge, corner and temperature. With CB the powered peak falls as the edge slows, and the worst edge is now the 10 ns one. CB is what the power-up step at the hot crossing sees first, so the power-up bench also reports its release time and the peak clamp current during the step (see Power-up).

![Whole-pulse peak against the edge, both conditions at the three corners](edge_rate.png)

### Supply steps

CF couples the rail into B2 during ordinary supply changes too, so the glitch bench (`benches/glitch.sp`) steps a rail settled at 1.08 V behind a supply that can sink (2 Ohm, with the domain's 100 pF) to 1.32 V, once in 1 ns and once in 10 ns, and holds the clamp current from 1 to 2 us after the step's start to at most 1 uA at every corner and at -40, 27 and 125 C. It also runs an overshoot from 1.32 to 1.5 V for 100 ns, outside the operating range, and reports the same figures without a bound. The charge is the clamp collectors' current integrated from the step's start to 1 us after it. The figures below come from the glitch bench of the CI run named under Results, extracted leaves.

| Condition | Clamp current from 1 us, worst | Charge drawn, slow, typical, fast at 27 C | B2's rise, slow, typical, fast at 27 C |
|---|---|---|---|
| 1.08 to 1.32 V in 1 ns | 0.27 nA (slow, 125 C) | 0.025, 0.022, 0.019 pC | 113, 106, 98 mV |
| 1.08 to 1.32 V in 10 ns | 0.27 nA (slow, 125 C) | 0.026, 0.023, 0.020 pC | 24, 20, 17 mV |
| 1.32 to 1.5 V for 100 ns, outside the range | 0.23 nA (fast, 125 C) | -0.00008, 0.00004, -0.00011 pC | 85, 79, 74 mV |

A 1 ns step lifts B2 by about 0.1 V, far below the array's turn-on. The rail rises in 0.93 ns (10 to 90 %) behind the 2 Ohm, a little slower than the supply, and B2 rises less than the 0.16 V that C·dV/dt into Rb2 alone would give. The charge barely depends on the edge's length. The overshoot's rise and fall carry charges of opposite sign, so its total is near zero and can come out negative. At the slow corner the current from 1 us is ngspice's gmin across the array's junctions (about 21 pS in all), not a device leakage, which is why it is the same at -40 and 27 C.

### Negative polarity

When VSS is zapped positive against VDD, the reverse diode carries the current. A -0.5 A, 100 ns pulse from 50 Ohm into the unpowered rail holds VDD at -0.88 V (typical), -0.96 V (slow) and -0.75 V (fast) from 10 ns to the pulse's end, against a project limit of -1.0 V (CI run named under Results, extracted leaves). About 75 mV of that is the top cell's metal between the pins and the diode, which the model bench puts at 150 to 157 mOhm in all. Below about -1 V the domain's own n-wells and N+ regions on VDD would start to share the current. From 1 us after the pulse, with the rail back at 1.32 V, the clamp draws at most 1.6 nA (slow corner).

The falling rail pulls B2 below VSS through CF and the array's collector-base capacitance, which reverse-biases the array's emitter junctions. The negative bench prints B2's lowest level: -0.36 V (fast), -0.46 V (typical) and -0.53 V (slow), well inside the 1.6 V that the HBT card states, and the fast-edge bench gives less than 6 mV below VSS on its falling edges.

### Human-body model

The HBM bench discharges 100 pF, charged to the test voltage, through 1.5 kOhm and 7.5 uH into VDD with the domain's 100 pF and VSS grounded, from an unpowered rail. The event is long. At 800 ns a 1 kV event still carries 2.9 mA, and it leaves both capacitors at the clamp's trigger level, where a supply that cannot sink would let the rail park near 2.3 V. The bench therefore releases the network at 2 us, when its current is below the 1 mA trigger point at every level and corner, holds the rail at 1.32 V with a supply that can sink, and reads the clamp current from 1 to 2 us after the release. The figures below come from the HBM bench of the CI run named under Results (27 C, typical corner unless a corner is named).

| Level | Rail peak | Peak current | Hottest array device | Clamp current after release |
|---|---|---|---|---|
| +1 kV | 3.03 V (3.18 V slow) | 0.61 A | 71 K (74 K slow) | under 1 nA |
| -1 kV | -0.90 V | 0.61 A | 3.4 K | under 12 nA |
| +4 kV | 5.73 V (6.12 V slow) | 2.45 A | 339 K (362 K slow) | under 1 nA |
| -4 kV | -1.29 V | 2.45 A | 14 K (15 K fast) | under 12 nA |

The macro is rated 1 kV HBM in both polarities. The criterion is the one that holds the 0.5 A pulse: the hottest array device rises at most 100 K from 27 C, which keeps it at the card's 125 C, and the rail stays below the 4.5 V oxide bound above. At 1 kV each emitter carries about 2.2 mA, inside the card's 3 mA. The array rises about 155 K at 2 kV (design review, finding 27) and meets the thermal bound only up to about 1.3 kV. The 4 kV figures lie far outside the models: 2.45 A is about 8.7 mA an emitter, and a rise of 339 K puts the junction near 366 C, so they are extrapolations and say only that the array would be overstressed. The negative events pass through the reverse diode, which the kit names for 2 kV, so the -4 kV run is an extrapolation of that device as well.

### Slow overstress

If the supply itself rises past the threshold, the clamp works as a shunt regulator on its trigger branch. It draws 1 mA at the threshold and more as the rail rises, and with a 50 Ohm source it stays steady at each of the 20 levels tested (the held-source row, 6.6 mV of swing at most). The larger Q1 keeps the trigger in control, and where the stability scan finds positive feedback it holds the source at that point's level too (2.2 mV at most, slow corner), and at 125 C the DC sweep through 50 Ohm rises monotonically from the 1 mA point to 0.5 A at every corner, with no snap to a holding branch. The fired clamp never sits below 1.864 V there (fast corner), so once the overstress ends and the rail returns to 1.32 V the clamp lets go. A stiff supply above the threshold will drive amperes into the macro, and the rail then follows the DC records below, self-heating included. The supply's overshoot must therefore stay below the lowest threshold, 1.86 V at 125 C.

![DC characteristic through 50 Ohm at the three corners](iv.png)

The threshold falls by about 5 mV per kelvin from -40 to 27 C and by 3.7 to 5.2 mV per kelvin above, most at the fast corner. The 1 mA point is 1.862 V at 125 C and the fast corner, and 2.429 V at 27 C and the slow corner. The plot under Behavioural model gives it from -40 to 125 C.

![Leakage over temperature](leakage.png)

### Fast edges

The discharge rows use 2 ns edges, while a charged-device event is over in about 1 ns. The fast-edge bench (`benches/fast_edge.sp`) therefore fires a pulse in the manner of very-fast TLP, 5 ns long with 200 ps edges, from 50 Ohm into the unpowered rail. Its open-circuit level is set so that about 1 or 2 A flows into the conducting clamp, and each level runs once into the bare macro and once with the domain's 100 pF. Besides the peak rail and the rail 1 and 2 ns after the pulse starts, the bench prints two times, both counted from the start of the pulse:

| Time | The moment at which |
|---|---|
| Half the line current | the array's collectors (Q1 and every unit) first carry half the current in the 50 Ohm line |
| Trigger | Q1's emitter current into B2 first reaches half its mean over the pulse's last nanosecond (4 to 5 ns), where Q1 holds the array on |

The figures below come from the fast-edge bench of the CI run named under Results, extracted leaves, each corner at its own temperature, with the figures of the CI run on e9a0937, before the array of 28 units and CB, in parentheses. The line current is the mean from 4 to 5 ns.

| Corner | Level, rail | Line current | Peak rail | Rail at 1 ns | Rail at 2 ns | Half the line current | Trigger |
|---|---|---|---|---|---|---|---|
| slow, -40 C | 1 A, bare | 1.00 A | 3.67 V (4.09) | 3.59 V (4.09) | 3.60 V (4.06) | 31 ps (30) | 353 ps (3117) |
| slow, -40 C | 1 A, 100 pF | 1.00 A | 3.66 V (4.08) | 3.55 V (3.88) | 3.59 V (4.07) | 367 ps (367) | 626 ps (3502) |
| slow, -40 C | 2 A, bare | 1.96 A | 5.42 V (5.91) | 5.14 V (5.87) | 5.22 V (5.55) | 23 ps (21) | 232 ps (1636) |
| slow, -40 C | 2 A, 100 pF | 1.96 A | 5.40 V (5.87) | 5.10 V (5.78) | 5.19 V (5.79) | 296 ps (296) | 452 ps (1965) |
| typical, 27 C | 1 A, bare | 1.00 A | 3.48 V (3.84) | 3.37 V (3.83) | 3.40 V (3.81) | 29 ps (28) | 307 ps (3134) |
| typical, 27 C | 1 A, 100 pF | 1.00 A | 3.47 V (3.83) | 3.35 V (3.72) | 3.39 V (3.82) | 356 ps (356) | 563 ps (3486) |
| typical, 27 C | 2 A, bare | 1.97 A | 5.10 V (5.50) | 4.83 V (5.48) | 4.93 V (5.26) | 21 ps (20) | 205 ps (1828) |
| typical, 27 C | 2 A, 100 pF | 1.97 A | 5.09 V (5.47) | 4.79 V (5.43) | 4.89 V (5.44) | 288 ps (288) | 406 ps (2122) |
| fast, 125 C | 1 A, bare | 1.01 A | 3.22 V (3.52) | 3.10 V (3.51) | 3.13 V (3.50) | 27 ps (25) | 264 ps (2908) |
| fast, 125 C | 1 A, 100 pF | 1.01 A | 3.21 V (3.51) | 3.08 V (3.46) | 3.12 V (3.51) | 341 ps (341) | 498 ps (3233) |
| fast, 125 C | 2 A, bare | 1.98 A | 4.68 V (5.04) | 4.46 V (5.02) | 4.55 V (4.85) | 19 ps (18) | 187 ps (1862) |
| fast, 125 C | 2 A, 100 pF | 1.98 A | 4.68 V (5.02) | 4.42 V (5.00) | 4.52 V (5.00) | 278 ps (278) | 366 ps (2125) |

The two times are far apart because the array does not wait for the trigger. Into the bare macro the edge pushes current through the array's collector-base capacitance and through CF into its bases, and once the rail is above about 2 V, well past the card's 1.6 V, the units' base current reverses, which marks avalanche multiplication in their collector-base junctions. The array then holds itself on and carries half the line current 19 to 31 ps after the start. With 100 pF the capacitor takes the edge, and the same point comes at 278 to 367 ps, once the decoupling has charged to the array's avalanche level. These figures extrapolate the card's avalanche term, as the discharge figures do.

Between the two runs the array became 28 units of Nx = 10 and the trigger gained CB. CB lifts BASE during the edge, so Q1 now takes over the array's bases after 0.19 to 0.63 ns, where the eleven-device driver alone needed 1.6 to 3.5 ns. The half-current times moved by 3 ps at most, and the rail through the first two nanoseconds lies 0.3 to 0.7 V lower. How much of that drop each change gives was not run apart.

For a charged-device event the clamp is therefore an avalanche-held array that the fast path helps on, not a triggered one. It conducts within the edge and holds the rail at 3.2 to 3.7 V at 1 A and 4.4 to 5.4 V at 2 A through the first two nanoseconds. At 2 A that is above the 4.5 V that the discharge rows allow the thin oxide under 100 ns pulses. The oxide is expected to stand more under a 1 ns pulse, but the kit gives no figure for it, so we give the macro no CDM rating. CF turns the array on only through Rb2's 330 Ohm, and under a 200 ps edge the array's own avalanche is faster still, so a path that lowers these peaks has to hold the array's bases well above Rb2's current, or clamp the rail below the array's avalanche level, without the standby current or gate leakage that made us avoid an RC timer (see Why a junction string and a resistor).

### Transmission-line pulse

ESD engineers read a clamp first from its TLP curve. The TLP bench fires a ladder of 18 pulses into the unpowered rail with the domain's 100 pF, each 100 ns long with 2 ns edges from a 50 Ohm source, and resets the circuit to the unpowered state before each one. The quasi-static rail and current of a level are their averages from 70 to 90 ns, as in the TLP test method standard (ANSI/ESD STM5.5.1). After each pulse a supply that can sink holds the rail at 1.32 V, and the clamp current from 1 to 1.1 us after the pulse's end stands in for the spot leakage that a tester reads between pulses. The whole ladder runs in one ngspice run for each corner, at the corner's temperature.

The target currents are evenly spaced on a log scale from 0.1 mA to 2 A, twice as densely above 0.5 A. Below a few milliamperes the rail moves far more than the drop across the source's 50 Ohm, so no fixed table of open-circuit levels reaches 0.1 mA at every corner. The bench therefore sets each level from the two levels above it, and the currents it measures, not the targets, are the points of the curve. They run from 0.12 to 0.18 mA up to 2 A.

The pulsed curve is not the DC curve. GATE's time constant is about 240 ns, so within a pulse GATE stays far below the rail and MP is fully on at every level, whatever the detector would decide in DC. The points therefore lie on the driven characteristic, which rises monotonically with no snap. In the CI run on 094f8f9, with the four-device driver, the pulsed rail at 1 mA lay 0.2 to 0.55 V below the DC curve through 50 Ohm, and the two met near 0.5 A, where the array's series resistance sets the rail. At the lowest levels the array is still off and Q1 alone carries the current into Rb2. The rail is then MP's small drop, the output diode, Q1's base-emitter junction and the drop across Rb2's 330 Ohm, and the array takes over once B2 reaches its turn-on. For example, at 0.25 mA and the typical corner that run gave a rail of 1.52 V with B2 at 81 mV. The trigger and holding voltages belong to the DC curve and stay with the threshold and holding benches.

![TLP and DC curves at the three corners, with the hottest array device's rise](tlp.png)

| Figure | slow, -40 C | typical, 27 C | fast, 125 C |
|---|---|---|---|
| Quasi-static rail at 1 mA | 1.872 V | 1.838 V | 1.609 V |
| Quasi-static rail at 10 mA | 2.536 V | 2.333 V | 2.006 V |
| On-resistance, least-squares slope from 0.5 to 1.5 A | 1.486 Ohm | 1.412 Ohm | 1.319 Ohm |
| Current at which the hottest array device rises 100 K | 0.752 A | 0.799 A | 0.877 A |
| Clamp current from 1 us after a pulse, largest over the ladder | 1.31 nA | 1.05 nA | 0.55 nA |
| Lowest and highest quasi-static current | 0.124 mA and 1.993 A | 0.175 mA and 1.999 A | 0.178 mA and 2.009 A |

These figures come from the TLP bench of the CI run named under Results, extracted leaves, and the DC curves in the plot from the model bench of the same run, each at the corner's own temperature. The clamp current after a pulse has a project row of at most 1 uA at every corner, and the other figures are reported without a limit. The rails at 1 and 10 mA are interpolated along log current between the two levels that bracket them, and the 100 K point on log-log axes. The 100 K is the bound that the 0.5 A pulse is held to at 27 C. From about 0.8 A the busiest emitters carry more than the HBT card's 3 mA (1.9 mA at 0.5 A in the discharge bench), so the on-resistance and the top levels extrapolate the card. The bench writes its ladder into its run folder as `tlp.csv`, with the open-circuit level, the quasi-static rail and current, the hottest rise and the release current of each level, and `make plots` draws it from there.

## Results

All figures in this table come from `signoff run signoff/katydid.toml` in the CI run, `.ci/run` on a clean clone of commit e73128d (2026-12-25), except the power-up ramp's row, which comes from `signoff sim` of the power-up bench at the three corners on commit 6dfb180 (2026-12-25, no mismatch samples). Every leaf is drawn, so "extracted" in the column "View" means Magic's extractions of the detector, trigger, output diode, unit and drive cells, the layout script's own netlist of the reverse diode leaf, and the array's and the top cell's metal as the resistors and capacitors that the layout script computes from the drawn shapes with the kit's typical sheet and via resistances and nominal capacitances. Magic's extraction gives capacitance only. "Model" means the Verilog-A model, one card for each corner fitted from the same netlists at -40, 27 and 125 C. The records and the plots come from `make records`, `make leakage-temp` and `make plots`, run on the clone of the same CI run after it, except for the layout plots, which `make layout-plots` draws from the layout alone.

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

Every row marked as a project row is the project's own, and the others are the specification's. The 1 A figure asks each emitter for about 3.6 mA, above the 3 mA range of the kit's model card, so it extrapolates the card.

The 125 C leakage misses the 20 nA stretch goal. The split under Normal use shows why: the string alone carries 38.7 nA at the fast corner, and the array's collectors another 13.5 nA, so the stretch goal would need both a longer R_det, which the power-up step at the hot crossing does not allow, and a smaller array, which the 0.5 A pulse does not allow.

Past the rail's pole the phase at B2 is set by the paths from the rail into the array's bases: through MP, which lags, and through Q1's own collector-base capacitance and avalanche current, CF into B2 and CB into BASE, none of which lag. Q1 is Nx = 8, twice what its current needs, for that reason. With CB the margins rose to 85.1 degrees at BASE and 86.5 at B2 at the typical corner, and the worst are 82.4 and 85.5 degrees at the slow corner, near 28 to 53 mA and 690 to 780 MHz (58.5 degrees at B2 before CB, typical). At the slow corner the scan leaves 1 point at BASE and 4 at B2 out of the margins, where the return ratio shows positive feedback at low frequency and the opened circuit has a pole in the right half plane. The bench holds the source at those four levels in time, and the rail swings 2.2 mV at most. A capacitor from BASE or B2 to VSS lowers the margin or delays the turn-on, as recorded in the design failures.

![Loop gain and phase at the worst scan points](loop.png)

## What extraction changes

With the sense leaves drawn, GATE carries 6.9 fF of wiring: 2.8 fF in the detector, 2.6 fF in the trigger (0.4 fF of it to VDD and 0.5 fF to DRIVE) and 1.6 fF on its route, against the 8 fF to VSS that was estimated before. `make compare` runs the threshold, discharge and power-up benches at every corner once on the leaves' schematics and once on their extractions, with the same generated metal in both, and prints the change. The figures below are from that target on the clone of the CI run on commit 558b870 (2026-12-24), before the fast path and the weaker driver, at 27 C and 0.5 A unless stated.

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

The threshold and the rail from 10 ns do not move, because they are set by DC currents and by the array. GATE's extra capacitance makes it lag more, so it sits about 60 mV lower at 90 ns, and the clamp holds on for 23 to 56 ns longer after a power-up step. The whole-pulse peaks, which fall in the first 2 ns of the edge, rise by 0.15 to 0.20 V unpowered and by 0.22 to 0.24 V powered. We have not separated which of the extracted couplings between GATE, DRIVE and VDD sets that rise. In that run the powered peak was 36 mV under its 4.5 V bound at the slow corner, which the fast path has since taken down to 3.26 V (see Discharge on a powered rail). Compared with the earlier CI run, whose sense leaves carried the 8 fF estimate to VSS, the worst powered peak rose from 4.33 to 4.46 V and the hot-crossing release fell from 873 to 853 ns.

## The low collector breakdown

The npn13G2 is a fast SiGe transistor whose card states 1.6 V as its largest collector-emitter voltage and was fitted from 0.4 to 2.0 V. In standby the array sees at most 1.32 V with both of its bases held at VSS, BASE by MN and Rb1 and the array's base node B2 by Rb2. The fired clamp never sits below 1.864 V (125 C, fast corner, DC sweep through 50 Ohm), above the supply's 1.32 V at every corner, so a powered rail cannot hold a fired clamp on.

During a discharge the devices run past the card's range, and the figures below extrapolate its avalanche term. They come from the discharge bench of the CI run named under Results.

| Quantity | 0.5 A, 27 C, typical | Worst case |
|---|---|---|
| Largest VCE of a device, from its collector and emitter nodes | 2.35 V (rail's peak 2.95 V) | 2.51 V (slow, -40 C) |
| Largest emitter current of a unit | 18.7 mA, 1.87 mA an emitter | 19.4 mA over 8 mismatch samples, 1.94 mA an emitter |
| Self-heating of a device | 62.6 K | 64.0 K (slow, 27 C), 83.9 K over 8 mismatch samples at 27 C |
| Largest voltage across MP's gate oxide | 2.18 V | 2.33 V (slow, -40 C) |
| Largest VCE of a device, rail powered at 1.32 V | 2.80 V (rail's peak 3.06 V) | 3.02 V (fast, -40 C, rail's peak 3.24 V) |
| Largest voltage across MP's gate oxide, rail powered | 1.44 V | 1.58 V (slow, -40 C) |

The largest emitter current is reached on the edge. Units of Nx = 10 carry it on 10 emitters each, and rows hold it at most 3 mA an emitter in both conditions at every corner and temperature and over the mismatch samples (1.94 mA at most). The sharing row's 42 mA, set when each unit had 14 emitters, stays.

The VCE figure is the largest difference between each device's own collector and emitter nodes: a unit's npn13G2 emits into EI, above its ballast, and Q1 into B2. It used to be derived from each device's static power, which charge currents upset on the edge, and then read up to 9.71 V against a rail peak of 4.46 V (slow, -40 C, CI run on 094f8f9). Taken from the nodes it stays 0.18 to 1.24 V under the rail's peak in every run, because each collector sits below VDD and each emitter above VSS.

The self-heating is the rise of each device's own thermal node. Heat spreads about 3 um in 100 ns in silicon, while the units sit 9.9 um apart, so a unit warms its neighbours by well under 1 K during the pulse. That is an estimate from the diffusion length, not a simulation.

## Behavioural model

`model/katydid.va` is a Verilog-A model of the macro between VDD and VSS for OpenVAF and ngspice. `make model` compiles it into `build/model/katydid.osdi`. The model bench fits one card for each corner from the leaves of the sign-off run and writes it as `katydid_card.spice` in its run folder, and `make records` leaves the three cards in `build/records/model_<corner>/spec/model/<corner>/`. A card is placed with `NCLAMP VDD VSS katydid_card` after `pre_osdi build/model/katydid.osdi`.

The model has five inner nodes, GATE, TAP above the string's lowest junction, the array's lumped base B, its collector CI behind the series resistance, and the reverse diode's anode A behind its own. Its currents are these, with V_t the thermal voltage, T the temperature, T_0 = 300.15 K and ΔT = T - 27 C. Every parameter is given at 27 C.

| Branch | Law | Fitted from |
|---|---|---|
| R_det, VDD to GATE | V(VDD, GATE)/R(T), R(T) = r_det (1 + tc1_det ΔT + tc2_det ΔT²) | R_det alone at 0.5 V, eight temperatures |
| String, GATE to TAP to VSS | is_str(T) (exp(V(GATE, TAP)/((n_str - 1) nf_str V_t)) - 1) and is_str(T) (exp(V_TAP/(nf_str V_t)) - 1) | the string alone, 1 nA to 0.1 mA, eight temperatures |
| Keeper's gate, TAP to VSS | i_gtap A(ea_gtap) V_TAP ((V_TAP² + 1 mV²)/0.16)^((p_gtap - 1)/2) | the detector's standby current, 0.8 to 1.32 V at -40, 27 and 125 C |
| Gate tunnelling, string substrate and floor, GATE to VSS | i_gox (V_G/1.2) exp((V_G - 1.2)/v_gox) + i_cs_str A(ea_cs_str) tanh(V_G/V_t) + g_gate V_G | the same |
| Trigger, VDD to B | I = k_trig s², s = w ln(1 + exp(x/w)), x = V(VDD, GATE) - vtp - tc_vtp ΔT - tc2_vtp ΔT², w = s_trig T/T_0, limited as I/(1 + I/i_trig_max) | the macro's I-V and its thresholds |
| Keeper, B to VSS | i_keep (V_G/1.2)² tanh(V_B/v_keep) | the same |
| Array, CI to VSS | I_C = is_arr(T) (exp(V_B/(nf_arr V_t)) - 1), is_arr(T) with eg_arr and xti_arr | B2 against the clamp current, 0.1 to 20 mA, at -40, 27 and 125 C together |
| Base, B to VSS | I_C (1 + I_C/ikf)/beta + ise (exp(V_B/(ne V_t)) - 1) + V_B/r_b, and the charge c_b V_B + tf I_C | the macro's I-V |
| Fast paths, VDD to B | c_fast dV(VDD, B)/dt | set, not fitted: the drive cell's own capacitance from VDDC to B2 and the trigger's from VDD to BASE, each under a 1 V/us ramp at the corner with its node held at VSS, CF and CB with their plates' parasitics (1.82 and 0.27, 2.02 and 0.30, 2.22 and 0.33 pF at the fast, typical and slow corners). The model has one base node, so CB joins CF as drawn, without Q1's gain |
| Avalanche feed, CI to B | a_av exp(-b_av (1 + tc_bav ΔT)/V_CI) I_C, for I_C > 0 only | the same |
| Series drop, VDD to CI | r_on (1 + tc_ron ΔT) I (1 + I/i_heat), the last term standing for self-heating | the same |
| MP's off current, VDD to VSS | I/(1 + I/i_mp_max) tanh(V/V_t), I = i_mp A(ea_mp) exp(V(VDD, GATE)/(n_mp V_t)), i_mp_max = 1 uA | the trigger's standby current, 0.8 to 1.32 V at -40, 27 and 125 C |
| Collector-substrate junctions, CI to VSS | i_cs A(ea_cs) tanh(V_CI/V_t) + g_cs V_CI | the array's collector current in standby, the same points |
| Reverse diode, VSS to A to VDD | V(VSS, A)/r_rev, is_rev(T) (exp(V(A, VDD)/(n_rev V_t)) - 1) with xti_rev = 3, and g_rev V(A, VDD) | `katydid_reverse` alone, forward to about 1 A at 27 C, and eg_rev and g_rev from the diode's standby current at the same points as MP's; r_rev then takes the top cell's metal from the whole macro's forward sweep above 50 mA |

A(e) stands for exp(e (T/T_0 - 1)/V_t), which is 1 at 27 C. MN's gate sits on TAP, the string's lowest junction, which carries a third of GATE while the string conducts. The keeper's law still reads GATE, and the fitted i_keep takes up the factor. The keeper's gate current on TAP is only tens of picoamperes, but at 27 C it is a third of the detector's standby current, and it starves the lowest junction, so TAP sits well under a third of GATE at low rails. The model therefore carries TAP as a node of its own.

The standby current has four laws, one for each part of the leakage bench's split: the string through R_det with the loads on GATE and TAP, MP's off current, the array's collector-substrate junctions and the reverse diode. The model bench sweeps the supply directly from 0 to 1.4 V at -40, 27 and 125 C, reads each part as the leakage bench does, and fits each law to its own part from 0.8 to 1.32 V in ln(I + 1 pA), because ngspice resolves currents no better than its 1 pA absolute tolerance. The array's law comes from the sweep of the whole drawn array, so it follows the array's unit count. The g terms stand for ngspice's default gmin across the transistors' reverse-biased junctions, which is nearly all of the transistors' standby current at -40 C (about 0.09 nA at 1.32 V, of which the array's collectors are 0.08 nA) and still a third of it at 27 C. No single function of the rail gives both the trigger branch and the holding branch, so the snap comes from the base node, its bleed and the avalanche feed. The model uses continuous constructs only.

The fit runs in the model bench, one corner at a time, with scipy's least squares, and gives one card for the corner at every temperature. Whatever temperature signoff sets for the run, it reads sweeps at -40, 27 and 125 C at the corner's process: the macro's DC characteristic through 50 Ohm from below the threshold to 1 A, the clamp's characteristic with GATE held at VSS (as in a discharge, when GATE lags), direct supply sweeps for the thresholds and the standby current, and the transistors' 0.5 A pulse. The array's junction law (is_arr, nf_arr, eg_arr, xti_arr) comes first, from B2 against the clamp current at the three temperatures in one linear least-squares fit, and the clamp's other parameters, the temperature coefficients tc_vtp, tc2_vtp, tc_bav and tc_ron among them, are then fitted to all three temperatures together. The DC curves fix only the trigger's current less the bleed's, so the largest current that Q1 put into B2 during the three pulses is the floor of i_trig_max. The clamp's parameters are lumped and effective. They need not match any single device: r_b comes out between 0.9 and 4.5 kOhm, and beta sits on its lower bound of 5, so the keeper and the base current carry what a larger beta would leave to the collectors. The fitted tc_ron is 1.5e-3 to 2.0e-3 per kelvin and tc_bav -1.0e-3 to -1.2e-3 per kelvin. The remaining parameters are set, not fitted: c_fast comes from the drive cell and the trigger as above, c_gate 80 fF, c_b 2 pF and tf 1 ps are estimates, and n_str = 3, xti_str = 3, ne = 2 and v_keep = 0.1 V are fixed by the circuit's form.

The bench then runs the compiled model in the discharge bench's conditions and in direct supply sweeps at -40, 27 and 125 C and compares its rail, threshold and standby current with the transistors' at each, the standby current at 1.08, 1.2 and 1.32 V, and does the same for a -0.5 A pulse at the corner's own temperature, where the rail is set by the reverse diode. It also holds the compiled model against its own fitted equations, the rail along the conducting branch, the threshold and the standby current, at each of the three temperatures. The bench prints every figure before it judges any, so a slip in the model file still leaves the figures to read. The figures below come from the model bench of the CI run named under Results, one card a corner.

![The model's threshold and rail from -40 to 125 C against the transistors](model_temp.png)

| Corner | Temperature | Threshold, model | Transistors | Error | Rail at 0.5 A, model | Transistors | Error |
|---|---|---|---|---|---|---|---|
| slow | -40 C | 2.759 V | 2.782 V | 0.82 % | 3.171 V | 3.142 V | 0.93 % |
| slow | 27 C | 2.438 V | 2.429 V | 0.37 % | 3.037 V | 3.049 V | 0.40 % |
| slow | 125 C | 2.081 V | 2.062 V | 0.93 % | 2.904 V | 2.914 V | 0.36 % |
| typical | -40 C | 2.728 V | 2.749 V | 0.76 % | 3.065 V | 3.049 V | 0.51 % |
| typical | 27 C | 2.393 V | 2.391 V | 0.10 % | 2.922 V | 2.945 V | 0.80 % |
| typical | 125 C | 1.966 V | 1.945 V | 1.10 % | 2.741 V | 2.774 V | 1.20 % |
| fast | -40 C | 2.710 V | 2.727 V | 0.62 % | 2.993 V | 2.971 V | 0.76 % |
| fast | 27 C | 2.366 V | 2.368 V | 0.09 % | 2.843 V | 2.862 V | 0.69 % |
| fast | 125 C | 1.880 V | 1.862 V | 1.00 % | 2.631 V | 2.665 V | 1.26 % |

The project's rows hold the threshold within 2 % and the rail within 10 % at each of the three temperatures at every corner, and the locked row the rail at the corner's own temperature. The threshold is the DC 1 mA point of a direct supply sweep, and the rail the peak from 10 ns to the end of the 0.5 A pulse.

| Corner | Standby at the corner's supply and temperature, model | Transistors | Branch rms error | Lowest rail in a -0.5 A pulse, model | Transistors | Error | Reverse diode leakage at 1.32 V, 125 C, model | Transistors |
|---|---|---|---|---|---|---|---|---|
| slow, -40 C, 1.08 V | 0.0987 nA | 0.0992 nA | 78 mV | -0.966 V | -0.959 V | 0.71 % | 3.46 nA | 3.46 nA |
| typical, 27 C, 1.2 V | 0.169 nA | 0.167 nA | 74 mV | -0.880 V | -0.878 V | 0.24 % | 3.46 nA | 3.46 nA |
| fast, 125 C, 1.32 V | 60.25 nA | 60.66 nA | 73 mV | -0.749 V | -0.750 V | 0.10 % | 3.46 nA | 3.46 nA |

The branch rms error is taken over the conducting branch at all three temperatures. It was 46 to 56 mV when each card was fitted at one temperature and 64 to 86 mV with one card for three temperatures and the four-device driver, 42 to 62 mV with the weaker driver, and it is 73 to 78 mV with the array of 28 units, CB and the standby laws. The compiled model lies within 0.15 mV of its equations on the rail, 0.32 mV on the threshold and 0.0085 % on the standby current, the largest over the three temperatures and the three corners. The model's standby current lies within 0.76, 5.8 and 0.96 % of the transistors' at -40, 27 and 125 C, the worst over 1.08, 1.2 and 1.32 V and the three corners, and project rows hold it within 10 %. Two more rows hold the fitted model's own figures at the fast corner and 125 C: its 1 mA threshold at least 1.45 V (1.880 V) and its standby current at 1.32 V at most 100 nA (60.2 nA). A shorted string junction leaves that threshold at 1.672 V (`signoff sim` of the model bench on a patched copy) but moves the standby current to 820 nA (faults stage of the CI run named under Results, fast corner), so the planted fault `string_two_junctions` is caught through the model as well.

The model follows the conducting branch within a few tens of millivolts rms but does not reproduce the transistors' fold between the trigger and holding branches, which it smooths over. Its rail at 0.5 A bends up below about -20 C. The transistors' pulse was run only at -40, 27 and 125 C, so whether they bend the same way between those points was not run, and between them the plot gives the model alone.

### Records

`make records` runs the model beyond what CI runs, from each corner's card of a fresh model bench run. The I-V through 50 Ohm runs to 2 A at the corner's own temperature, and these are DC points, so at 1.5 and 2 A they include the steady-state self-heating that `i_heat` carries, which a 100 ns pulse does not reach. The threshold, the rail at 0.5 A and the standby current at 1.32 V run from -40 to 125 C in 5 K steps, each from the one card of its corner. The figures below are from `make records` and `make leakage-temp`, run on the clone of the CI run named under Results after that run (2026-12-25). No record missed its check (the model's threshold at least 1.45 V at 125 C and the fast corner, at most 2.6 V at 27 C and the slow corner).

| Corner | Rail at 0.5 A, DC | 1 A | 1 A, transistors | 1.5 A | 2 A | Threshold from -40 to 125 C, model | Rail at 0.5 A, pulse, -40 to 125 C, model |
|---|---|---|---|---|---|---|---|
| slow, -40 C | 3.163 V | 3.882 V | 3.870 V | 4.786 V | 5.898 V | 2.759 to 2.081 V | 3.171 to 2.904 V |
| typical, 27 C | 2.908 V | 3.639 V | 3.627 V | 4.697 V | 6.101 V | 2.728 to 1.966 V | 3.065 to 2.741 V |
| fast, 125 C | 2.611 V | 3.368 V | 3.308 V | 4.501 V | 6.027 V | 2.710 to 1.880 V | 2.993 to 2.631 V |

The transistors' 1 A point comes from the same fit run at the corner's own temperature. The DC rail at 0.5 A differs from the pulse figures because the pulse's first nanoseconds are absent.

| Corner | Standby at 1.32 V, -40 C, model and transistors | 27 C | 125 C |
|---|---|---|---|
| slow | 0.122 and 0.128 nA | 0.29 and 0.27 nA | 40.2 and 40.5 nA |
| typical | 0.127 and 0.132 nA | 0.35 and 0.33 nA | 47.9 and 48.4 nA |
| fast | 0.137 and 0.141 nA | 0.45 and 0.43 nA | 60.3 and 60.7 nA |

With one standby law for each part of the split, each card now lies within 6 % of the transistors at 1.32 V at -40, 27 and 125 C, where the single lumped law left the slow and typical cards about a third low at 125 C (26.7 against 39.3 nA and 33.4 against 47.2 nA in the records of the CI run on e9a0937). The transistors' figures come from `make leakage-temp` on the same clone.

## Layout

![The drawn macro](macro.png)

The macro is 109.44 x 217.45 um (23,798 um2) inside its substrate-tie ring (`make layout`, plotted by `make layout-plots`). The clamp array takes the right-hand 61.5 um. The sense leaves stand in a column on its left, with the trigger level with the array's BASE pin, the detector above it and the output diode below it, so that BASE runs about 15 um. The reverse diode lies on its side under the array. The chip connects to two pins:

| Pin | Layer | Shape |
|---|---|---|
| VDD | TopMetal2 | the array's collector header along the top edge, carried over the sense column, 105.9 x 3.0 um |
| VSS | TopMetal1 | a band along the bottom edge over the reverse diode, joined to the array's emitter header, 99.8 x 10.9 um and 46.1 x 3.0 um |

`lef/katydid.lef` gives the outline, the two pins and every other shape on Metal1 to TopMetal2 as an obstruction, and `verilog/katydid.v` is the black box with the two inout ports. Both are typed out by the layout script, and CI checks that the committed copies equal what it draws.

| Leaf | Size | Drawn |
|---|---|---|
| `katydid_detector` | 30.1 x 48.9 um | R_det folded with 43 bends of 37.975 um, which the kit's model adds up to 1700 um, over the three string junctions in a row |
| `katydid_trigger` | 23.3 x 24.5 um | the eleven driver devices on one diffusion in an NWell tied to VDD, the keeper's two devices on one diffusion over a ptap, and CB above them, its lower plate down to BASE on Metal4 and its upper plate out to a Metal5 island and down to VDD |
| `katydid_outdiode` | 6.7 x 7.1 um | one npn13G2 in its tied ring |
| `katydid_reverse` | 13.1 x 37.1 um | the kit's `esd` PCell (`diodevss_2kv`) with PAD joined to its VDD ring |
| `katydid_unit`, `katydid_drive` | 29.1 x 9.9 um, 58.8 x 48.5 um | the array's unit and drive cell, described below |

GATE, TAP, DRIVE and BASE run on Metal3 tracks between the sense leaves and the array, with Metal2 stubs to the pins. VDD and VSS reach the sense leaves on Metal4 trunks at the column's left edge. The negative discharge's 0.5 A runs from the VSS band through Via2 to TopVia1 stacks that fill the reverse diode's Metal2 combs, and from the diode through a TopMetal1 island and a TopMetal2 foot to the bottom of the array's two VDDC plates. The layout script gives each new route a resistor from its drawn width and cuts and a capacitance from the kit's nominal area, fringe and overlap values (`netlist/katydid_metal.spice`). The diode's path comes to 0.10 Ohm of cuts, and the model bench measures 150 to 157 mOhm between the pins and the diode in all.

Every leaf passes the kit's DRC and matches its schematic in LVS on its own (`signoff run signoff/katydid_array.toml`), and so does the whole macro against the hand-written leaves with the array as its plain connectivity (`signoff run signoff/katydid_macro.toml`). Both runs are part of CI, and the project's own rule check on the whole macro counts no LU.b and no wide-metal spacing violation. Magic cannot read the kit's ESD diode, so the reverse diode leaf signs off on the layout script's netlist of it (the device and 23 fF of its metal), and the macro on its own extraction, put together by `make macro-netlist` from Magic's extractions of the other leaves, that netlist, and the generated array and top-cell metal. signoff holds both against their schematics and against half of Magic's capacitance, and the macro's comes to 1230 fF (CI run named under Results).

The kit's DRC deck with its density rules, run on the whole macro outside CI (`make density` on the clone of the CI run named under Results, 2026-12-25, one part and one thread), found no violation but the global minimum densities, which the chip's fill must make up:

| Layer | Density | Kit's bounds |
|---|---|---|
| Activ | 11.4 % | 35 to 55 % |
| GatPoly | 1.1 % | at least 15 % |
| Metal1 to Metal5 | 11.7, 13.1, 19.2, 19.3, 24.3 % | 35 to 60 % |
| TopMetal1 | 45.5 % | 25 to 70 % |
| TopMetal2 | 48.3 % | 25 to 70 % |

The kit qualifies its devices over ranges that its PCells declare but that neither DRC nor LVS enforces. `make rules` therefore also reads every committed netlist, hand-written and generated (`python/ranges.py`), and fails on a kit device outside these ranges or on a device line that it cannot read:

| Device | Qualified range |
|---|---|
| npn13G2 | Nx of 1 to 10 |
| sg13_lv_nmos, sg13_lv_pmos | finger width (w over ng) and length of 0.13 to 10 um |
| rhigh | at least 0.5 um wide and 0.96 um long |
| rppd | at least 0.5 um wide and long |
| cap_cmim | at least 1.14 um on each side, 1.3 to 5625 um2 |

The check counts each device line once, so the array's units show as the one npn13G2 line of `katydid_unit`. The kit's ESD diode has a fixed geometry and the project's own subcircuits carry no sizes, so both are recognised and not held to a range. The keeper is two 0.15/10 um devices in series rather than one of 0.15/20 um for this reason.

![The drawn clamp array](array.png)

The array is two mirrored columns of 14 units on either side of the Metal2 B2 spine, with the drive cell (Q1, Rb1 folded, Rb2 and CF) across the middle, in 61.5 x 194.6 um including its own substrate-tie ring. The layout script draws it from its unit count (`UNITS` in `layout/katydid_array.py`), with half of each column above the drive row and half below. The drive row is 48.45 um high. Q1, Rb1, Rb2 and the BASE line fill its lower 24 um, and CF's 31 x 43.06 um cmim is centred on the spine over the whole row. It is drawn narrow and tall because the array of Nx = 10 units is 15 um narrower than the earlier one, and the TopMetal1 VSSC plates must still pass beside it. Its upper plate rises by TopVia2 to both columns' TopMetal2 VDDC plates, and its lower plate drops by a Via4 to Via2 stack onto the spine above Q1. The VSSC plates narrow to 6.2 um strips beside the capacitor, which puts 136 mOhm of strap between the drive row and the next row of units above it, and the spine's segment to that row is 3.05 Ohm. Collectors rise to a TopMetal2 plate over each column and a header along the top, and emitters run through their ballast to a TopMetal1 plate and a header along the bottom. The array's own metal carries its capacitance too (121 fF between the plates, 13 fF on the B2 spine), in `netlist/katydid_array.spice`.

## Open items

The array overheats in a 4 kV HBM event, so the macro is rated 1 kV (see Human-body model). The 125 C leakage misses the 20 nA stretch goal and meets the project's 65 nA bound with 4.3 nA to spare at the fast corner. The model's branch rms error is 73 to 78 mV, its beta sits on the fit's lower bound, and it carries CB as a plain capacitance into its one base node, so the edge-rate figures are judged on the transistors alone. CB sets the power-up step at the hot crossing, which now lets go at 902 ns against the 1 us of its row. The drawn macro leaves the global minimum densities to the chip's fill, and its sense column has room to spare. Under 200 ps edges the rail still reaches 4.4 to 5.4 V at 2 A, so the macro has no CDM rating. The macro's LEF lists every drawn shape as an obstruction and offers its pins as drawn, and there is no Liberty view, so it has not been placed in a chip flow.
