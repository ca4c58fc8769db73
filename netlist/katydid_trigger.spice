* katydid_trigger: pMOS driver with nMOS keeper

.subckt katydid_trigger VDD GATE TAP DRIVE BASE VSS

* driver
* four 1.3/0.3 um devices in series: together they drive about as much as one 1/1 um device, which
* the powered peak needs, and leak less at R_det's standby drop, because the stack's inner nodes
* back-bias the upper devices. Two stacked 1/1 um devices halved the drive and lifted the powered
* peak over 5 V.
XMP1 DRIVE GATE STACK1 VDD sg13_lv_pmos w=1.3u l=0.3u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
XMP2 STACK1 GATE STACK2 VDD sg13_lv_pmos w=1.3u l=0.3u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
XMP3 STACK2 GATE STACK3 VDD sg13_lv_pmos w=1.3u l=0.3u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
XMP4 STACK3 GATE VDD VDD sg13_lv_pmos w=1.3u l=0.3u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u

* keeper
* long and narrow: under 4 uA at VGS = 2.3 V, so the 27 C threshold stays under 2.6 V.
* Its gate sits on TAP, one junction above VSS, because from GATE its thin oxide leaked
* about 19 nA at 125 C; one V_BE still holds BASE in standby
XMN BASE TAP VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends katydid_trigger
