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
* devices of the split
set rdet = n.xdut.xdet.xrdet.nr1
set string = q.xdut.xdet.xqs1.qnpn13g2
set driver = ( n.xdut.xtrig.xmp1.nsg13_lv_pmos n.xdut.xtrig.xmp2.nsg13_lv_pmos n.xdut.xtrig.xmp3.nsg13_lv_pmos
+ n.xdut.xtrig.xmp4.nsg13_lv_pmos )
set keeper = n.xdut.xtrig.xmn.nsg13_lv_nmos
set array = ( q.xdut.xarray.xdrive.xq1.qnpn13g2 q.xdut.xarray.xq2_1.xq.qnpn13g2 q.xdut.xarray.xq2_2.xq.qnpn13g2 
+ q.xdut.xarray.xq2_3.xq.qnpn13g2 q.xdut.xarray.xq2_4.xq.qnpn13g2 q.xdut.xarray.xq2_5.xq.qnpn13g2 
+ q.xdut.xarray.xq2_6.xq.qnpn13g2 q.xdut.xarray.xq2_7.xq.qnpn13g2 q.xdut.xarray.xq2_8.xq.qnpn13g2 
+ q.xdut.xarray.xq2_9.xq.qnpn13g2 q.xdut.xarray.xq2_10.xq.qnpn13g2 q.xdut.xarray.xq2_11.xq.qnpn13g2 
+ q.xdut.xarray.xq2_12.xq.qnpn13g2 q.xdut.xarray.xq2_13.xq.qnpn13g2 q.xdut.xarray.xq2_14.xq.qnpn13g2 
+ q.xdut.xarray.xq2_15.xq.qnpn13g2 q.xdut.xarray.xq2_16.xq.qnpn13g2 q.xdut.xarray.xq2_17.xq.qnpn13g2 
+ q.xdut.xarray.xq2_18.xq.qnpn13g2 q.xdut.xarray.xq2_19.xq.qnpn13g2 q.xdut.xarray.xq2_20.xq.qnpn13g2 )
set reverse = ( d.xdut.xrev.xdr.diodevss_2kv d.xdut.xrev.xdr.dsub_2kv )

save i(vsup) @{$rdet}[ibody] @{$string}[ie] @{$string}[is] @{$keeper}[ige]
foreach device $driver
  save @{$device}[ids] @{$device}[ige]
end
foreach device $array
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
let irdet = -@{$rdet}[ibody]
let istring = @{$string}[is] - @{$string}[ie]
* the driver's stack carries one drain current, taken at DRIVE
let imp = @n.xdut.xtrig.xmp1.nsg13_lv_pmos[ids]
let imp_gate = 0
foreach device $driver
  let imp_gate = imp_gate + @{$device}[ige]
end
let imn_gate = @{$keeper}[ige]
let iarray = 0
foreach device $array
  let iarray = iarray + @{$device}[is] - @{$device}[ib] - @{$device}[ie]
end
let ireverse = 0
foreach device $reverse
  let ireverse = ireverse - @{$device}[id]
end
write leakage.raw isupply irdet istring imp imp_gate imn_gate iarray ireverse
.endc

.end
