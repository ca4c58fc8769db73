katydid power-up: 10 ns step, then a 0.1 ms ramp, from an unpowered rail
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid.spice

.option num_threads=1

* supply shape
* one source scaled to the supply, so the second run only swaps the shape
VSHAPE SHAPE 0 PWL(0 0 10n 1)
BSUP SUP 0 V = {vdd} * v(shape)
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
foreach device $devices
  save $device
end

tran 1n 12u
let iclamp = 0
foreach device $devices
  let iclamp = iclamp + $device
end
write powerup_step.raw iclamp

reset
alter @vshape[pwl] = [ 0 0 100u 1 ]
tran 0.2u 0.2m
let iclamp = 0
foreach device $devices
  let iclamp = iclamp + $device
end
write powerup_ramp.raw iclamp
.endc

.end
