katydid leakage: 0.1 ms ramp to the supply, then hold
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid_array.spice
.include ../netlist/katydid.spice

.option num_threads=1

VSUP SUP 0 PWL(0 0 0.1m {vdd})
RSUP SUP VDD 1
CDEC VDD 0 100p
XDUT VDD 0 katydid

.control
save i(vsup)
tran 0.5u 0.3m
let isupply = -i(vsup)
write leakage.raw isupply
.endc

.end
