# katydid-guard datasheet

katydid-guard clamps positive discharges on the 1.2 V always-on rail of an IHP SG13G2 design. It is placed once per domain between VDD and VSS, beside the domain's decoupling. In normal operation it draws a few nanoamperes at room temperature. When the rail passes about 2 V it turns on an array of twenty npn13G2 transistors, which holds a 0.5 A discharge near 2.3 V.

All figures in this datasheet come from the schematic of the macro (every leaf as kit devices, with estimated wire capacitance and estimated rail metal), in the run `signoff run signoff/katydid.toml` of 2026-12-24, unless a figure names another run. No figure is from an extracted layout yet.

## Why a junction string and an npn array

A clamp for an always-on domain cannot afford the gate leakage of a MOS capacitor, nor the standby current of an RC timer whose resistor must hold a large device off. We sense the rail level instead, as in the diode-string detection of Altolaguirre and Ker (Power-Rail ESD Clamp Circuit With Diode-String ESD Detection to Overcome the Gate Leakage Current in a 40-nm CMOS Process, section III). A string of three junctions and a resistor carry almost no current below about 1.4 V at 125 C, and the voltage across the resistor turns a pMOS driver on once the string conducts.

The kit has no SCR and no plain P+/N-well diode. The junctions of the string are therefore npn13G2 base-emitter junctions with the collector tied to the base, and the output diode between the driver and the clamp is one more such junction. The clamp itself is an npn13G2 array, driven through a pre-driver Q1 so that the driver supplies only a few microamperes.

## The low collector breakdown

The npn13G2 is a fast SiGe transistor with a collector-emitter breakdown of well under 2 V with the base open. In standby the array sees at most 1.32 V, and both of its bases are tied to VSS: BASE by MN and the 1 MOhm Rb1, and the array's base node B2 by the 3 kOhm Rb2. With the base held this firmly the array takes 11 V before it carries 1 mA on its own at 27 C (array alone, current forced, scratch run of 2026-12-24), so standby and power-up never start it.

During a discharge the trigger starts the array, and once current flows the collector-base avalanche supplies part of the base current. The array then holds the rail near 2.3 V at 0.5 A, which is below the level at which the driver alone would regulate. This is why the DC sweep below snaps back after the 1 mA point. When the pulse ends and the rail returns to 1.32 V, the avalanche cannot sustain the current and the array turns off: 1 us after the pulse the clamp current is below 0.2 nA at every corner and temperature.

## Operation

The node voltages below come from an operating point and from the discharge transient, both scratch runs of 2026-12-24 on the same netlist.

| Node | Standby, 1.32 V, 125 C, fast corner | During 0.5 A, 27 C, typical, at 90 ns |
|---|---|---|
| GATE | about 115 mV below VDD | 0.88 V, still charging through R_det |
| DRIVE | 0.36 V | 2.30 V |
| BASE | 6 mV | 1.61 V |
| B2 | 1.3 uV | 0.96 V |

GATE sits just below VDD in standby, so MP is off and MN holds BASE low. A discharge lifts VDD within 2 ns. GATE is held back by the gate capacitance of MN and MP and recharges through R_det in about 100 ns, so MP turns on hard at once and the array conducts within the pulse's rise. After the pulse the rail falls to 1.32 V, GATE follows, and the bleeds turn the Darlington off within a few hundred nanoseconds. A 10 ns power-up step does the opposite for a moment: GATE lags the rail, and the clamp conducts at most 61 uA near the end of the step at the fast corner (9 uA at typical), then falls below 0.2 nA well before 1 us.

![Clamp collector current against VDD](threshold.png)

The threshold law is V_T = n·V_BE(I_T, T) + |V_TP| with I_T = |V_TP|/R_det. It falls by several millivolts per kelvin, so the 1 mA point is 1.98 V at 125 C and the fast corner, and 2.55 V at 27 C and the slow corner.

![Rail and clamp current during a 0.5 A pulse](discharge.png)

## Specification

| Parameter | Condition | Worst | Limit |
|---|---|---|---|
| Supply leakage | 1.2 V, 27 C, typical | 2.75 nA | at most 10 nA |
| Supply leakage | 1.32 V, 125 C, every corner | 83.2 nA (fast) | at most 100 nA |
| 1 mA threshold | 125 C, fast corner, 20 mismatch samples | 1.970 V | at least 1.45 V |
| 1 mA threshold | 27 C, slow corner | 2.550 V | at most 2.6 V |
| Rail, 10 ns to the pulse's end | 0.5 A, 27 C, every corner | 2.48 V (slow) | at most 3.5 V |
| Rail, 10 ns to the pulse's end | 0.5 A, -40 C | 2.46 V (slow) | reported |
| Rail, 10 ns to the pulse's end | 1 A, 27 C | 2.91 V (slow) | at most 4 V (stretch) |
| Clamp current from 1 us after the pulse | rail at 1.32 V, -40 to 125 C | 0.16 nA | at most 1 uA |
| Clamp current from 1 us after a 10 ns power-up step | every corner | 0.16 nA | at most 1 uA |
| Peak clamp current during a 0.1 ms ramp | every corner | 0.16 nA | at most 1 uA |
| Largest self-heating of an array device | 0.5 A, 27 C | 88 K (slow) | at most 100 K |

Supply leakage at 1.32 V and 125 C misses the 20 nA stretch goal. At the fast corner about 44 nA of it is the string's own junction current, 20 nA tunnels through the keeper's thin gate, 11 nA is MP's subthreshold current and 10 nA leaks from the array's collectors to the substrate (split predicted by `make sizing` from its device tables, 83.7 nA in all, against 83.2 nA simulated).

At 1 A each array emitter carries about 5 mA, above the 3 mA range of the kit's model card, so the 1 A figure is an extrapolation of the model.

## Limits of this version

The array is not drawn yet, so the rows that the specification judges on the extracted layout are met on the schematic only. The trigger loop has no phase margin to report at 0.5 A (see the design failures), and the Verilog-A model is not built. Charged-device events, which rise faster than the 2 ns edges here, need a transient-triggered path that a later macro would add.
