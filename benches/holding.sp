katydid holding: source swept from 0 to 28.5 V through 50 Ohm, past the snap to about 0.5 A
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid_array.spice
.include ../netlist/katydid.spice

.option num_threads=1

* source
* 50 Ohm is more than the 4.5 Ohm of negative slope past the snap, so every source level has one
* operating point and the sweep follows the fold; 28.5 V drives about 0.5 A into a rail near 2.3 V
VSUP SUP 0 0
RSUP SUP VDD 50
CDEC VDD 0 100p
XDUT VDD 0 katydid

.control
save v(vdd) i(vsup)

* 5 mV of source is 0.1 mA, fine enough to resolve the snap and the holding minimum
dc VSUP 0 28.5 0.005

let isupply = -i(vsup)
write holding.raw v(vdd) isupply
.endc

.end
