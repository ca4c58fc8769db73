katydid threshold: supply swept from 0 to 3 V
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid.spice

.option num_threads=1

VSUP SUP 0 0
RSUP SUP VDD 1
CDEC VDD 0 100p
XDUT VDD 0 katydid

.control
set devices = ( @q.xdut.xarray.xq1.qnpn13g2[ic] @q.xdut.xarray.xq2_1.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_2.qnpn13g2[ic] @q.xdut.xarray.xq2_3.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_4.qnpn13g2[ic] @q.xdut.xarray.xq2_5.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_6.qnpn13g2[ic] @q.xdut.xarray.xq2_7.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_8.qnpn13g2[ic] @q.xdut.xarray.xq2_9.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_10.qnpn13g2[ic] @q.xdut.xarray.xq2_11.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_12.qnpn13g2[ic] @q.xdut.xarray.xq2_13.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_14.qnpn13g2[ic] @q.xdut.xarray.xq2_15.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_16.qnpn13g2[ic] @q.xdut.xarray.xq2_17.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_18.qnpn13g2[ic] @q.xdut.xarray.xq2_19.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_20.qnpn13g2[ic] )
save v(vdd)
foreach device $devices
  save $device
end

* 1 mV steps: with 5 mV steps the solver jumps to the holding branch before the trigger has turned on
dc VSUP 0 3 0.001

let iclamp = 0
foreach device $devices
  let iclamp = iclamp + $device
end
write threshold.raw v(vdd) iclamp
.endc

.end
