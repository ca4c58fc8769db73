* katydid_unit: one clamp device of the array with its emitter ballast

.subckt katydid_unit C B E

* Nx = 10, the largest device that the kit qualifies. 28 units keep the 280 emitters of the
* earlier array, so 0.5 A is still 1.8 mA an emitter (18 mA a unit). The card's thermal
* resistance falls as Nx^-0.9, so a unit of 10 runs slightly cooler for each emitter than one of 14
XQ C B EI E npn13G2 Nx=10

* emitter ballast
* about 28 Ohm, 1 Ohm for the whole array: it shares the current between the units and
* outweighs the array's negative slope past the snap, which would otherwise relax against the
* 50 Ohm source and the domain's 100 pF. The width follows the emitters (1 um each), so every
* emitter sees the same ballast and the rppd the same current density as at Nx = 14
XRE EI E E rppd w=10u l=0.8u

.ends katydid_unit
