* katydid_reverse: reverse diode from VSS to VDD

.subckt katydid_reverse VDD VSS

* the kit's 2 kV pad diode, with PAD and VDD both on the rail so that its N+/substrate and
* N-well/substrate junctions both conduct when VDD falls below VSS. The macro's HBM rating is set
* near 1 kV by the array's self-heating in the positive polarity, so one 2 kV device covers the
* negative polarity with margin, and a second one would only add 3.5 nA of leakage at 125 C.
XDR VDD VDD VSS diodevss_2kv

.ends katydid_reverse
