* katydid_reverse: extracted by layout/build.py from the drawn leaf, and committed beside it
* Magic does not extract the kit's ESD diode, so this netlist stands for the leaf's extraction:
* the device as drawn, with PAD and VDD joined, and the capacitance of the leaf's Metal1 and
* Metal2 to the substrate (VSS) and between its nets.

.subckt katydid_reverse VDD VSS
XDR VDD VDD VSS diodevss_2kv
CVDD_VSS VDD VSS 23.33f
.ends katydid_reverse
