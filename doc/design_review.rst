Design review
=============

Before design work the plan was checked against the requirements alone, and later it was checked once more from the plan and the specification. Each case below was found by working a concrete example through the plan. The last column names the bench, row or run that covers it, and says where that is not built yet. Its figures come from the sign-off run of 2026-12-24 on the schematic unless it names another run.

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
     - Array of 20 npn13G2 with Nx = 10, 25 mA a device. A project row holds the largest thermal-node rise to 100 K at 27 C.
     - discharge bench, figure ``tj_rise_k`` (88 K worst, slow corner) and the discharge rows
   * - 2
     - A 4/1 um driver gives about 46 uA, not 200 uA, and widening it breaks the 125 C leakage. The plan's own operating point left MP with no drain voltage.
     - serious
     - Driver sized for the few microamperes that Q1 needs (1/1 um in the first cut, see the design failures). The discharge bench prints GATE and DRIVE at 90 ns.
     - discharge bench, figures ``gate_v`` and ``drive_v``; discharge rows at every corner
   * - 3
     - At 27 C and the slow corner a strong keeper and a low Rb1 put the 1 mA point at 2.85 to 3.05 V.
     - serious
     - MN 0.15/20 um, Rb1 1 MOhm of rhigh.
     - threshold bench at the slow corner and 27 C (2.550 V against 2.6 V)
   * - 4
     - The clamping loop with the 100 pF and 50 Ohm load has three poles within a decade and would ring.
     - serious
     - The stability bench breaks the loop at BASE. In the first cut the array holds 0.5 A by avalanche, the loop gain never reaches unity and no phase margin exists. The discharge waveform settles within 20 ns with no ringing.
     - stability bench (row open, see the pending list); discharge waveform in the datasheet
   * - 5
     - rhigh falls to about 0.6 of typical at bcs and 125 C, so a 1 MOhm R_det brings the 125 C leakage to 96 to 98 nA.
     - moderate
     - R_det of 3.0 MOhm typical (940 um) and MP of 1/1 um, 83 nA at the fast corner. The keeper's gate current, about 20 nA, was missing from the budget and is now in it.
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
     - powerup and recovery rows (0.16 nA worst)
   * - 8
     - The locked corners are not the threshold extremes: resistors move against the transistors.
     - moderate
     - Crossings run outside CI (below). No row was missed there in the first cut.
     - crossing runs of the threshold and leakage decks, recorded below
   * - 9
     - 48 to 64 Nx = 1 cells make a row 320 to 430 um long.
     - moderate
     - Two columns of ten Nx = 10 devices.
     - the drawn array's area, not drawn yet
   * - 10
     - The planned fault array_half_open could not be caught, and an open-base npn13G2 conducts at 1.32 V and 125 C.
     - moderate
     - Fault replaced by rdet_in_kilohms. Rb2 of about 3 kOhm holds B2.
     - faults in the sign-off configuration (rdet_in_kilohms waits for the model); leakage_hot and powerup_step
   * - 11
     - One lumped ground resistor gives every array device the same emitter metal. A 10 mV strap difference shifts about 11 mA between devices once self-heating cancels most of the ballast, so the near devices pass the 3 mA an emitter and 100 K while every row passes.
     - moderate
     - Each device's strap resistance, from the drawn widths, goes into the simulated array, and the largest emitter current and thermal rise are held over the mismatch samples, with ballast added if they miss.
     - a scratch run (typical, 27 C, schematic, 2026-12-24) with emitter straps graded from 0 to 0.4 Ohm gave 28.6 mA and 91 K at the near device against 24.1 mA and 76 K at the far one, so the case holds at about half its estimated size; the drawn straps are not simulated yet and stand as ``array_strap_sharing`` in the pending list
   * - 12
     - Nothing in the plan puts the extracted array into the macro that the rows marked extracted measure, so those rows could pass on the schematic array.
     - moderate
     - The drawn array gets a configuration of kind analog, and katydid includes its extracted netlist for the extracted rows, with the probes mapped to the extracted device names.
     - not built yet; listed as ``extracted_array_in_macro`` in the pending list

Crossing runs
-------------

The threshold and leakage decks were run once outside CI on the first-cut netlist with the resistor corner crossed against the transistors (scratch decks with the same netlist, ngspice 45, 2026-12-24, schematic).

.. list-table::
   :header-rows: 1

   * - MOS, HBT, resistor, temperature
     - Leakage at 1.32 V
     - 1 mA threshold
   * - ff, bcs, bcs, 125 C (the fast corner)
     - 83.2 nA
     - 1.980 V
   * - ff, bcs, wcs, 125 C
     - 80.8 nA
     - 1.906 V
   * - ss, wcs, wcs, 27 C (the slow corner at 27 C)
     -
     - 2.550 V
   * - ss, wcs, bcs, 27 C
     -
     - 2.534 V
