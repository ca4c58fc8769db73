* katydid_trigger: pMOS driver with nMOS keeper

.subckt katydid_trigger VDD GATE DRIVE BASE VSS

* driver
* 1/1 um: about 12 uA at VSG = 0.8 V is enough for Q1, and its 125 C leakage stays near 5 nA
XMP DRIVE GATE VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* keeper
* long and narrow, so it steals at most about 2 uA from BASE near the threshold
XMN BASE GATE VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* estimated wire loads
CWDRIVE DRIVE VSS 2f

.ends katydid_trigger
