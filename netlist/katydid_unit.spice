* katydid_unit: one clamp device of the array

.subckt katydid_unit C B E

* 2.5 mA an emitter at 0.5 A over 20 units, about 85 K of self-heating; substrate tied to the emitter
XQ C B E E npn13G2 Nx=10

.ends katydid_unit
