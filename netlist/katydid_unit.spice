* katydid_unit: one clamp device of the array with its emitter ballast

.subckt katydid_unit C B E

* Nx = 14: 25 mA a unit at 0.5 A is 1.8 mA an emitter, and the larger device keeps the
* self-heating near 65 K, which leaves room for the kit's 10 % area mismatch
XQ C B EI E npn13G2 Nx=14

* emitter ballast
* about 20 Ohm, 1 Ohm for the whole array: it shares the current between the units and
* outweighs the array's negative slope past the snap, which would otherwise relax against the
* 50 Ohm source and the domain's 100 pF
XRE EI E E rppd w=14u l=0.8u

.ends katydid_unit
