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
