katydid threshold: supply swept from 0 to 4 V
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid_array.spice
.include ../netlist/katydid.spice

.option num_threads=1

VSUP SUP 0 0
RSUP SUP VDD 1
CDEC VDD 0 100p
XDUT VDD 0 katydid

.control
set devices = ( @q.xdut.xarray.xdrive.xq1.qnpn13g2[ic] @q.xdut.xarray.xq2_1.xq.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_2.xq.qnpn13g2[ic] @q.xdut.xarray.xq2_3.xq.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_4.xq.qnpn13g2[ic] @q.xdut.xarray.xq2_5.xq.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_6.xq.qnpn13g2[ic] @q.xdut.xarray.xq2_7.xq.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_8.xq.qnpn13g2[ic] @q.xdut.xarray.xq2_9.xq.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_10.xq.qnpn13g2[ic] @q.xdut.xarray.xq2_11.xq.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_12.xq.qnpn13g2[ic] @q.xdut.xarray.xq2_13.xq.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_14.xq.qnpn13g2[ic] @q.xdut.xarray.xq2_15.xq.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_16.xq.qnpn13g2[ic] @q.xdut.xarray.xq2_17.xq.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_18.xq.qnpn13g2[ic] @q.xdut.xarray.xq2_19.xq.qnpn13g2[ic] 
+ @q.xdut.xarray.xq2_20.xq.qnpn13g2[ic] )
save v(vdd)
foreach device $devices
  save $device
end

* 1 mV steps: with 5 mV steps the solver jumps to the holding branch before the trigger has turned on
dc VSUP 0 4 0.001

let iclamp = 0
foreach device $devices
  let iclamp = iclamp + $device
end
write threshold.raw v(vdd) iclamp
.endc

.end
