katydid discharge: {ipulse} A for 100 ns from 50 Ohm into an unpowered rail
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid.spice

.option num_threads=1

* pulse source
* open-circuit level chosen so that {ipulse} flows into a rail at 3.5 V
VPULSE PULSE 0 PULSE(0 {ipulse*50+3.5} 0 2n 2n 100n 10u)
RPULSE PULSE VDD 50
CDEC VDD 0 100p

* rail hold after the pulse
* the supply behind a near-ideal diode, switched in after the pulse's fall;
* the diode is kept at 27 C because its n = 0.02 makes the temperature law overflow
VHOLD HOLD 0 PWL(0 0 104n 0 106n {vdd})
DHOLD HOLD VDD hold_diode temp=27
.model hold_diode D(is=1e-9 n=0.02)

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
set thermal = ( v(xdut.xarray.xq1.t) v(xdut.xarray.xq2_1.t) 
+ v(xdut.xarray.xq2_2.t) v(xdut.xarray.xq2_3.t) 
+ v(xdut.xarray.xq2_4.t) v(xdut.xarray.xq2_5.t) 
+ v(xdut.xarray.xq2_6.t) v(xdut.xarray.xq2_7.t) 
+ v(xdut.xarray.xq2_8.t) v(xdut.xarray.xq2_9.t) 
+ v(xdut.xarray.xq2_10.t) v(xdut.xarray.xq2_11.t) 
+ v(xdut.xarray.xq2_12.t) v(xdut.xarray.xq2_13.t) 
+ v(xdut.xarray.xq2_14.t) v(xdut.xarray.xq2_15.t) 
+ v(xdut.xarray.xq2_16.t) v(xdut.xarray.xq2_17.t) 
+ v(xdut.xarray.xq2_18.t) v(xdut.xarray.xq2_19.t) 
+ v(xdut.xarray.xq2_20.t) )
save v(vdd) v(xdut.gate) v(xdut.drive)
foreach device $devices
  save $device
end
foreach node $thermal
  save $node
end

tran 0.1n 2.2u

let iclamp = 0
foreach device $devices
  let iclamp = iclamp + $device
end
let tjrise = 0
foreach node $thermal
  let tjrise = tjrise + (($node - tjrise) * ($node gt tjrise))
end
write discharge.raw v(vdd) v(xdut.gate) v(xdut.drive) iclamp tjrise
.endc

.end
