* katydid_array: Darlington npn13G2 clamp array with base bleeds

.subckt katydid_array VDDC BASE VSSC

* pre-driver
* Nx = 2 carries the array's 3 mA of base current at high injection
XQ1 VDDC BASE B2 VSSC npn13G2 Nx=2

* clamp array
* 20 devices of Nx = 10: 25 mA each at 0.5 A, 2.5 mA an emitter, about 85 K of self-heating
XQ2_1 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_2 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_3 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_4 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_5 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_6 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_7 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_8 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_9 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_10 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_11 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_12 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_13 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_14 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_15 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_16 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_17 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_18 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_19 VDDC B2 VSSC VSSC npn13G2 Nx=10
XQ2_20 VDDC B2 VSSC VSSC npn13G2 Nx=10

* base bleeds
* Rb1 of 1 MOhm holds BASE in standby and draws little from MP at the threshold,
* which keeps the 27 C slow-corner threshold under 2.6 V (300 kOhm put it at 2.65 V)
XRB1 BASE VSSC VSSC rhigh w=0.5u l=340u
* Rb2 under 25 kOhm holds B2 against avalanche at 125 C, and near 3 kOhm keeps a 10 ns step from lifting B2
XRB2 B2 VSSC VSSC rppd w=0.5u l=5.8u

* estimated wire loads
CWBASE BASE VSSC 5f
CWB2 B2 VSSC 20f

.ends katydid_array
