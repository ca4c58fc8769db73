katydid leakage: 0.1 ms ramp to the supply, then hold
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid_array.spice
.include ../netlist/katydid_devices.spice
.include ../netlist/katydid.spice

.option num_threads=1

VSUP SUP 0 PWL(0 0 0.1m {vdd})
RSUP SUP VDD 1
CDEC VDD 0 100p
XDUT VDD 0 katydid

.control
* devices and supply routes of the split
* Magic renumbers the drawn leaves' MOS and resistors, so the detector and the trigger are taken
* whole, from the currents in their supply routes; npn13G2 and the reverse diode keep their names
set detector = r.xdut.xmetal.rvdd_det
set trigger = r.xdut.xmetal.rvdd_trig
set string = q.xdut.xdet.xqs1.qnpn13g2
set reverse = ( d.xdut.xrev.xdr.diodevss_2kv d.xdut.xrev.xdr.dsub_2kv )

save i(vsup) @{$detector}[i] @{$trigger}[i] @{$string}[ie] @{$string}[is]
foreach device $driver $units
  save @{$device}[ib] @{$device}[ie] @{$device}[is]
end
foreach device $reverse
  save @{$device}[id]
end
tran 0.5u 0.3m

let isupply = -i(vsup)

* split of the supply current
* The card's [ic] leaves out the collector-substrate junction, which is most of an idle npn13G2's
* collector current, so each collector (and the string's diode-connected top) is taken from the
* other three terminals instead. [is] counts the current out of the substrate node.
let idetector = @{$detector}[i]
let itrigger = @{$trigger}[i]
let istring = @{$string}[is] - @{$string}[ie]
let iarray = 0
foreach device $driver $units
  let iarray = iarray + @{$device}[is] - @{$device}[ib] - @{$device}[ie]
end
let ireverse = 0
foreach device $reverse
  let ireverse = ireverse - @{$device}[id]
end
write leakage.raw isupply idetector itrigger istring iarray ireverse
.endc

.end
