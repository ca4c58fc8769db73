# katydid-guard datasheet

katydid-guard clamps positive discharges on the 1.2 V always-on rail of an IHP SG13G2 design. It is placed once per domain between VDD and VSS, beside the domain's decoupling. In normal operation it draws a few nanoamperes at room temperature. When the rail passes about 2.4 V at 27 C it turns on an array of twenty npn13G2 transistors, which holds a 0.5 A discharge near 2.95 V.

All figures in this datasheet, and both plots, come from `signoff run signoff/katydid.toml` in the CI run on a clean clone of 2026-12-24, unless a figure names another run. In that run the clamp array's two drawn cells (`katydid_unit` and `katydid_drive`) are extracted netlists with capacitance only, the metal between them and the pins is the resistance that the layout script computes from the drawn widths, and the detector, trigger and output diode are their schematics with estimated wire capacitance.

| Port | Direction | Description |
|---|---|---|
| VDD | inout | protected always-on rail, 1.08 to 1.32 V |
| VSS | inout | ground and substrate |

## Why a junction string and an npn array

A clamp for an always-on domain cannot afford the gate leakage of a MOS capacitor, nor the standby current of an RC timer whose resistor must hold a large device off. We sense the rail level instead, as in the diode-string detection of Altolaguirre and Ker (Power-Rail ESD Clamp Circuit With Diode-String ESD Detection to Overcome the Gate Leakage Current in a 40-nm CMOS Process, section III). A string of three junctions and a resistor carry almost no current below about 1.4 V at 125 C, and the voltage across the resistor turns a pMOS driver on once the string conducts.

The kit has no SCR and no plain P+/N-well diode. The junctions of the string are therefore npn13G2 base-emitter junctions with the collector tied to the base, and the output diode between the driver and the clamp is one more such junction. The clamp itself is an npn13G2 array, driven through a pre-driver Q1 so that the driver supplies only microamperes.

## Operation

The node voltages below come from the leakage and discharge decks of that run, rerun to print the inner nodes and read at the times given.

| Node | Standby, 1.32 V, 125 C, fast corner | During 0.5 A, 27 C, typical, at 90 ns |
|---|---|---|
| GATE | 114 mV below VDD | 1.11 V, still charging through R_det |
| DRIVE | 0.36 V | 2.91 V |
| BASE | 6 mV | 2.21 V |
| B2 | 0.2 uV | 1.42 V |

GATE sits just below VDD in standby, so MP is off and MN holds BASE low. A discharge lifts VDD within 2 ns. GATE is held back by the gate capacitance of MN and MP and recharges through R_det over a few hundred nanoseconds, so MP turns on hard at once and the array conducts within the pulse's rise. After the pulse the rail falls to 1.32 V, GATE follows, and the bleeds turn the Darlington off within a few hundred nanoseconds. A 10 ns power-up step does the opposite for a moment: GATE lags the rail, and the clamp conducts at most 0.32 mA about 16 ns into the step at the fast corner (14 uA at the typical corner, the power-up deck of that run rerun over its first 2 us), then falls below 1 nA well before 1 us.

![Clamp collector current against VDD](threshold.png)

The threshold law is V_T = n·V_BE(I_T, T) + |V_TP| with I_T = |V_TP|/R_det. It falls by several millivolts per kelvin, so the 1 mA point is 1.891 V at 125 C and the fast corner, and 2.473 V at 27 C and the slow corner. The first milliampere flows in Q1 into the 330 Ohm bleed Rb2, and the array takes over once B2 reaches a junction drop above the ballast.

![Rail and clamp current during a 0.5 A pulse](discharge.png)

## The low collector breakdown

The npn13G2 is a fast SiGe transistor with a collector-emitter breakdown of well under 2 V with the base open. In standby the array sees at most 1.32 V, and both of its bases are tied to VSS: BASE by MN and the 1 MOhm Rb1, and the array's base node B2 by the 330 Ohm Rb2. The holding branch, once the array has fired, never comes below 1.796 V (125 C, fast corner, DC sweep through 50 Ohm), so a powered rail cannot hold a fired clamp on, and 1 us after the pulse the clamp current is below 0.3 nA at every corner and temperature.

During a discharge the devices run above the card's stated 1.6 V collector-emitter maximum and above its fitted range of 0.4 to 2.0 V. The largest collector-emitter voltage of an array device during the 0.5 A pulse is 3.35 V at the typical corner and 27 C, reached in the first nanoseconds while the array turns on, and each unit then carries about 25 mA (1.8 mA an emitter at Nx = 14). These figures extrapolate the card's avalanche term. MP's thin gate oxide sees up to 3.0 V while GATE lags the rail. The worst case of both is the slow corner at -40 C, with 3.47 V across a unit and 3.11 V across MP's gate oxide.

Each unit has about 20 Ohm of rppd in its emitter. The ballast shares the current between the units, and it outweighs the array's negative slope past the snap, which without it made the clamp relax against a 50 Ohm source and the domain's 100 pF (see the design failures). The self-heating of a unit during the pulse is 65 K at most (slow corner), and 88 K over the 8 mismatch samples of the kit's area mismatch.

## Stability

Between the threshold and the snap the clamp is a shunt regulator with a 50 Ohm source and 100 pF. The stability bench scans the source from below the onset through the trigger branch in 25 mV steps and on to 0.5 A. The smallest phase margin at BASE is 63.9 degrees (fast corner). The margin at B2 is 36.8 degrees at the typical corner, near 13 mA, which misses the project's 45 degrees and is listed as open. The source held at 20 levels from just above the onset to 0.5 A, at 27 and 125 C, leaves a rail swing of at most 15.8 mV within 20 ns (trapezoidal integration, 10 ps steps), so no level relaxes or oscillates.

## Specification

| Parameter | Condition | Worst | Limit |
|---|---|---|---|
| Supply leakage | 1.2 V, 27 C, typical | 2.75 nA | at most 10 nA |
| Supply leakage | 1.32 V, 125 C, every corner | 85.9 nA (fast) | at most 100 nA |
| 1 mA threshold | 125 C, fast corner, 20 mismatch samples | 1.881 V | at least 1.45 V |
| 1 mA threshold | 27 C, slow corner, 20 mismatch samples | 2.484 V | at most 2.6 V |
| Rail, 10 ns to the pulse's end | 0.5 A, 27 C, every corner | 3.05 V (slow) | at most 3.5 V |
| Rail, 10 ns to the pulse's end | 0.5 A, -40 C | 3.15 V (slow) | reported |
| Rail, 10 ns to the pulse's end | 1 A, 27 C | 3.81 V (slow) | at most 4 V (stretch) |
| Clamp current from 1 us after the pulse | rail at 1.32 V, -40 to 125 C | 0.22 nA | at most 1 uA |
| Clamp current from 1 us after a 10 ns power-up step | every corner | 0.22 nA | at most 1 uA |
| Peak clamp current during a 0.1 ms ramp | every corner | 0.22 nA | at most 1 uA |
| Phase margin at BASE | scan to 0.5 A, every corner | 63.9 deg | at least 45 deg |
| Lowest rail on the holding branch | 125 C, every corner | 1.796 V | at least 1.6 V |
| Largest self-heating of an array device | 0.5 A, 27 C, 8 mismatch samples | 88 K | at most 100 K |

Supply leakage at 1.32 V and 125 C misses the 20 nA stretch goal. For the first cut, `make sizing` split the 83.7 nA it predicted at the fast corner into 44 nA of junction current in the string, 20 nA through the keeper's thin gate, 11 nA in MP and 10 nA from the array's collectors. The revised array has about 40 % more collector area, and the simulated total rose from 83.2 to 85.9 nA.

At 1 A each array emitter carries about 3.6 mA, above the 3 mA range of the kit's model card, so the 1 A figure is an extrapolation of the model.

## Layout

![The drawn clamp array](array.png)

The array is two mirrored columns of ten units on either side of the Metal2 B2 spine, with the drive cell (Q1, Rb1 folded and Rb2) across the middle, in 76.3 x 119.2 um including its substrate-tie ring. Collectors rise to a TopMetal2 plate over each column and a header along the top, emitters through their ballast to a TopMetal1 plate and a header along the bottom. The layout script computes each strap and plate segment as a resistor from the drawn widths and the kit's typical sheet and via resistances (0.036 Ohm from VDD to the array and 0.048 Ohm from the array to VSS). The drawn cells pass the kit's DRC and match their schematics in LVS, and the kit's DRC deck run on the assembled array (maximal rule set, one thread, 2026-12-24) reports no error. The deck's density rules were left out of that run, because they are judged on the whole chip. On the array alone (the deck's density run, same day) TopMetal1 covers 83 % and TopMetal2 76 % against a maximum of 70 %, and Activ, GatPoly and Metal1 to Metal5 lie below their minimum densities, so the integrator must count the array's plates and gaps in the chip's fill.

## Limits of this version

The Verilog-A model is not built. The margin at B2 is below the project's 45 degrees. Charged-device events, which rise faster than the 2 ns edges here, need a transient-triggered path that a later macro would add.
