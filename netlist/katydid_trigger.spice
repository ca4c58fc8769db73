* katydid_trigger: pMOS driver with nMOS keeper

.subckt katydid_trigger VDD GATE TAP DRIVE BASE VSS

* driver
* 1/1 um: 7 uA at VSG = 0.8 V in the slowest corner is enough for Q1, and 1 um2 of gate keeps it matched;
* it leaks 11 to 23 nA at 125 C because its standby VSG is the drop across R_det
XMP DRIVE GATE VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* keeper
* long and narrow: under 4 uA at VGS = 2.3 V, so the 27 C threshold stays under 2.6 V.
* Its gate sits on TAP, one junction above VSS, because from GATE its thin oxide leaked
* about 19 nA at 125 C; one V_BE still holds BASE in standby
XMN BASE TAP VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* estimated wire loads
CWDRIVE DRIVE VSS 2f

.ends katydid_trigger
