* katydid_detector: diode-string level detector

.subckt katydid_detector VDD GATE TAP VSS

* sense resistor
* 5.5 MOhm typical (1700 um) holds the 125 C string current near 40 nA in its worst corner; longer
* would keep MP on too long after a power-up step at the hot crossing (873 ns to release there).
* It is drawn folded, so it carries the PCell's segment length and bends, which the kit's model
* adds up to the same 1700 um
XRDET VDD GATE VSS rhigh w=0.5u l=37.975u b=43 ps=0.18u

* junction string
* three junctions: two leak about 0.2 uA at 125 C, four put the 27 C slow-corner threshold above 3 V
XQS1 GATE GATE S1 VSS npn13G2 Nx=1
XQS2 S1 S1 TAP VSS npn13G2 Nx=1
XQS3 TAP TAP VSS VSS npn13G2 Nx=1

.ends katydid_detector
