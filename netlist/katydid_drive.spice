* katydid_drive: pre-driver and base bleeds of the clamp array

.subckt katydid_drive VDDC BASE B2 VSSC

* pre-driver
* Nx = 2 carries the array's 3 mA of base current at high injection
XQ1 VDDC BASE B2 VSSC npn13G2 Nx=2

* base bleeds
* Rb1 of 1 MOhm holds BASE in standby and draws little from MP at the threshold,
* which keeps the 27 C slow-corner threshold under 2.6 V (300 kOhm put it at 2.65 V)
XRB1 BASE VSSC VSSC rhigh w=0.5u l=340u
* Rb2 under 25 kOhm holds B2 against avalanche at 125 C, and near 3 kOhm keeps a 10 ns step from lifting B2
XRB2 B2 VSSC VSSC rppd w=0.5u l=5.8u

.ends katydid_drive
