* katydid_trigger: pMOS driver with nMOS keeper

.subckt katydid_trigger VDD GATE TAP DRIVE BASE VSS

* driver
* eleven 1.3/0.2 um devices in series. The fast path from the rail to B2 sets the powered peak, so
* the stack can give up drive for off current (about 5 nA at 125 C, against 10 nA for four 1.3/0.3 um
* devices). The drive left is set by the BASE loop at the fast corner, whose gain must still cross
* unity in the stability scan (3.8 dB at its peak). Short devices give the most loop gain for their
* off current, and several stacks of 1 um and longer devices never reached unity there.
XMP1 DRIVE GATE STACK1 VDD sg13_lv_pmos w=1.3u l=0.2u ng=1 as=0.247p ad=0.442p ps=1.68u pd=3.28u
XMP2 STACK1 GATE STACK2 VDD sg13_lv_pmos w=1.3u l=0.2u ng=1 as=0.247p ad=0.247p ps=1.68u pd=1.68u
XMP3 STACK2 GATE STACK3 VDD sg13_lv_pmos w=1.3u l=0.2u ng=1 as=0.247p ad=0.247p ps=1.68u pd=1.68u
XMP4 STACK3 GATE STACK4 VDD sg13_lv_pmos w=1.3u l=0.2u ng=1 as=0.247p ad=0.247p ps=1.68u pd=1.68u
XMP5 STACK4 GATE STACK5 VDD sg13_lv_pmos w=1.3u l=0.2u ng=1 as=0.247p ad=0.247p ps=1.68u pd=1.68u
XMP6 STACK5 GATE STACK6 VDD sg13_lv_pmos w=1.3u l=0.2u ng=1 as=0.247p ad=0.247p ps=1.68u pd=1.68u
XMP7 STACK6 GATE STACK7 VDD sg13_lv_pmos w=1.3u l=0.2u ng=1 as=0.247p ad=0.247p ps=1.68u pd=1.68u
XMP8 STACK7 GATE STACK8 VDD sg13_lv_pmos w=1.3u l=0.2u ng=1 as=0.247p ad=0.247p ps=1.68u pd=1.68u
XMP9 STACK8 GATE STACK9 VDD sg13_lv_pmos w=1.3u l=0.2u ng=1 as=0.247p ad=0.247p ps=1.68u pd=1.68u
XMP10 STACK9 GATE STACK10 VDD sg13_lv_pmos w=1.3u l=0.2u ng=1 as=0.247p ad=0.247p ps=1.68u pd=1.68u
XMP11 STACK10 GATE VDD VDD sg13_lv_pmos w=1.3u l=0.2u ng=1 as=0.442p ad=0.247p ps=3.28u pd=1.68u

* keeper
* long and narrow: under 4 uA at VGS = 2.3 V, so the 27 C threshold stays under 2.6 V.
* Two 0.15/10 um devices in series stand in for one of 0.15/20 um, which is over the kit's 10 um
* length, and sink within 5 % of it. KEEP is their shared diffusion, 0.44 um between the gates as
* drawn, and each device takes half of it.
* The gates sit on TAP, one junction above VSS, because from GATE the thin oxide leaked
* about 19 nA at 125 C; one V_BE still holds BASE in standby
XMN1 BASE TAP KEEP VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.033p ad=0.051p ps=0.59u pd=0.98u
XMN2 KEEP TAP VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.033p ps=0.98u pd=0.59u

* edge path into BASE
* 0.3 pF from the rail turns Q1 on during edges too slow for the 2 pF fast path into B2, where a
* powered rail leaves MP without overdrive (4.2 V at a 20 ns edge without it, slow corner, -40 C).
* Rb1 holds BASE with 1 MOhm, so even a slow edge lifts it. 0.5 pF brought the power-up step at the
* hot crossing to 0.57 uA at 1 us, against 1 uA, and 0.3 pF leaves it at 0.06 uA
XCB VDD BASE cap_cmim w=14.1u l=14.1u

.ends katydid_trigger
