katydid threshold: supply swept from 0 to 4 V
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid_array.spice
.include ../netlist/katydid_devices.spice
.include ../netlist/katydid.spice

.option num_threads=1

VSUP SUP 0 0
RSUP SUP VDD 1
CDEC VDD 0 100p
XDUT VDD 0 katydid

.control
save v(vdd)
foreach device $driver $units
  save @{$device}[ic]
end

* 1 mV steps: with 5 mV steps the solver jumps to the holding branch before the trigger has turned on
dc VSUP 0 4 0.001

let iclamp = 0
foreach device $driver $units
  let iclamp = iclamp + @{$device}[ic]
end
write threshold.raw v(vdd) iclamp
.endc

.end
