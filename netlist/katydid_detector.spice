* katydid_detector: diode-string level detector

.subckt katydid_detector VDD GATE VSS

* sense resistor
* 2.8 MOhm typical: lower string current at 125 C, and the 1 mA point at 27 C falls with it; drawn folded
XRDET VDD GATE VSS rhigh w=0.5u l=940u

* junction string
* three junctions: two leak tens of uA at 125 C, four push the 27 C threshold past 3 V
XQS1 GATE GATE S1 VSS npn13G2 Nx=1
XQS2 S1 S1 S2 VSS npn13G2 Nx=1
XQS3 S2 S2 VSS VSS npn13G2 Nx=1

* estimated wire loads
CWGATE GATE VSS 3f
CWS1 S1 VSS 1f
CWS2 S2 VSS 1f

.ends katydid_detector
