* katydid_drive: pre-driver and base bleeds of the clamp array

.subckt katydid_drive VDDC BASE B2 VSSC

* pre-driver
* Nx = 8 rather than the 4 that the current needs: its larger collector-base capacitance and
* avalanche current carry the rail straight into BASE, a path past MP that keeps the loop at B2
* above 45 degrees of margin on the trigger branch; Rb2's 3 mA and the array's base current at
* 0.5 A stay within the card's range
XQ1 VDDC BASE B2 VSSC npn13G2 Nx=8

* base bleeds
* Rb1 of 1 MOhm holds BASE in standby and draws little from MP at the threshold,
* which keeps the 27 C slow-corner threshold under 2.6 V (300 kOhm put it at 2.65 V).
* It is drawn folded, so it carries the PCell's segment length and bends, which the kit's
* model adds up to the same 340 um; LVS compares a bent resistor in this form
XRB1 BASE VSSC VSSC rhigh w=0.5u l=9.345u b=33 ps=0.18u
* Rb2 of about 330 Ohm sinks 2.7 mA at one VBE, so the array's avalanche current cannot hold it on
* by itself until well past 0.1 A, and the trigger keeps control through the steep part of the snap
XRB2 B2 VSSC VSSC rppd w=2u l=2.3u

* fast path
* 2 pF from the rail turns the array on from the discharge's edge, before the level path has pulled
* DRIVE up. The whole-pulse peak levels out at 3.16 V from 1.5 pF up (slow, 27 C), and 1 pF leaves
* 3.31 V on a powered rail; the last 0.5 pF buys a little on the fast edges and at -40 C. Rb2 needs
* 2.7 mA, so at 2 pF the array turns on only where the rail rises faster than 1.35 V/ns, and a larger
* capacitor would bring that closer to the supply's own steps. It is drawn narrow and tall
* (1335 um2 as before), so the array of Nx = 10 units keeps its VSSC plates beside it
XCF VDDC B2 cap_cmim w=31u l=43.06u

.ends katydid_drive
