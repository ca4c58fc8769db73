katydid discharge: {ipulse} A for 100 ns from 50 Ohm into an unpowered and a powered rail
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid_array.spice
.include ../netlist/katydid.spice

.option num_threads=1

* conditions
* powered = 0 is the unpowered rail of the specification's rows. powered = 1 holds the rail at the
* supply for 3 us first, so that GATE settles near VDD, and then fires the same pulse from there.
.param powered = 0
.param settle = {powered * 3u}

* pulse source
* open-circuit level chosen so that {ipulse} flows into a rail at 3.5 V; it rests at the rail's
* level, so the powered rail sees no load before the pulse
VPULSE PULSE 0 PULSE({powered * vdd} {ipulse*50+3.5} {settle} 2n 2n 100n 10u)
RPULSE PULSE VDD 50
CDEC VDD 0 100p
* the pulse current, for the firing time
VLEVEL LEVEL 0 {ipulse}

* rail supply
* the supply behind a near-ideal diode, so that it sources but cannot sink: on a powered rail from
* the start, and after the pulse's fall in both conditions. The diode is kept at 27 C because its
* n = 0.02 makes the temperature law overflow.
VHOLD HOLD 0 PWL(0 0 10n {powered * vdd} {settle + 104n} {powered * vdd} {settle + 106n} {vdd})
DHOLD HOLD VDD hold_diode temp=27
.model hold_diode D(is=1e-9 n=0.02)

XDUT VDD 0 katydid

* time grid through the turn-on
* The array snaps on within about 50 ps near 1.2 ns, and ngspice's own step control can step into
* that edge and stop, so breakpoints every 10 ps hold the step down for the first 5 ns of the pulse.
VGRID GRID 0 PULSE(0 1 {settle} 10p 10p 10p 40p 125)
RGRID GRID 0 1k

.control
set driver = q.xdut.xarray.xdrive.xq1.qnpn13g2
set units = ( q.xdut.xarray.xq2_1.xq.qnpn13g2 q.xdut.xarray.xq2_2.xq.qnpn13g2 q.xdut.xarray.xq2_3.xq.qnpn13g2 
+ q.xdut.xarray.xq2_4.xq.qnpn13g2 q.xdut.xarray.xq2_5.xq.qnpn13g2 q.xdut.xarray.xq2_6.xq.qnpn13g2 
+ q.xdut.xarray.xq2_7.xq.qnpn13g2 q.xdut.xarray.xq2_8.xq.qnpn13g2 q.xdut.xarray.xq2_9.xq.qnpn13g2 
+ q.xdut.xarray.xq2_10.xq.qnpn13g2 q.xdut.xarray.xq2_11.xq.qnpn13g2 q.xdut.xarray.xq2_12.xq.qnpn13g2 
+ q.xdut.xarray.xq2_13.xq.qnpn13g2 q.xdut.xarray.xq2_14.xq.qnpn13g2 q.xdut.xarray.xq2_15.xq.qnpn13g2 
+ q.xdut.xarray.xq2_16.xq.qnpn13g2 q.xdut.xarray.xq2_17.xq.qnpn13g2 q.xdut.xarray.xq2_18.xq.qnpn13g2 
+ q.xdut.xarray.xq2_19.xq.qnpn13g2 q.xdut.xarray.xq2_20.xq.qnpn13g2 )
set thermal = ( v(xdut.xarray.xdrive.xq1.t) v(xdut.xarray.xq2_1.xq.t) v(xdut.xarray.xq2_2.xq.t) 
+ v(xdut.xarray.xq2_3.xq.t) v(xdut.xarray.xq2_4.xq.t) v(xdut.xarray.xq2_5.xq.t) 
+ v(xdut.xarray.xq2_6.xq.t) v(xdut.xarray.xq2_7.xq.t) v(xdut.xarray.xq2_8.xq.t) 
+ v(xdut.xarray.xq2_9.xq.t) v(xdut.xarray.xq2_10.xq.t) v(xdut.xarray.xq2_11.xq.t) 
+ v(xdut.xarray.xq2_12.xq.t) v(xdut.xarray.xq2_13.xq.t) v(xdut.xarray.xq2_14.xq.t) 
+ v(xdut.xarray.xq2_15.xq.t) v(xdut.xarray.xq2_16.xq.t) v(xdut.xarray.xq2_17.xq.t) 
+ v(xdut.xarray.xq2_18.xq.t) v(xdut.xarray.xq2_19.xq.t) v(xdut.xarray.xq2_20.xq.t) )

* both conditions in one run, so that they share one mismatch draw
foreach powered 0 1
  alterparam powered = $powered
  reset
  * a reset drops the save list, so it is given again for each condition
  save v(vdd) v(xdut.gate) v(xdut.drive) v(level)
  foreach device $driver $units
    save @{$device}[ic] @{$device}[ib] @{$device}[vbe] @{$device}[vbc] @{$device}[p]
  end
  foreach device $units
    save @{$device}[ie]
  end
  foreach node $thermal
    save $node
  end
  let stop = 2.2u + 3u * $powered
  tran 0.1n $&stop 0 0.2n

  * clamp current and self-heating
  let iclamp = 0
  foreach device $driver $units
    let iclamp = iclamp + @{$device}[ic]
  end
  let tjrise = 0
  foreach node $thermal
    let tjrise = tjrise + (($node - tjrise) * ($node gt tjrise))
  end

  * device stress, the worst device at each time point
  * VBIC gives vbe and vbc at its inner nodes, behind rbx, rbi, rcx, rci and re, and no terminal voltage.
  * So the terminal VCE is taken from the static power, p = ic*vce + ib*vbe to within microvolts, while
  * the device carries over 100 uA, and from the inner vbe - vbc below that, where the series drops stay
  * under 7 mV. Charge currents make the power form read low on the 2 ns edge (6 mV at the peak in the
  * corner runs), so it is never taken below the inner voltage.
  let vcemax = 0
  foreach device $driver $units
    let inner = @{$device}[vbe] - @{$device}[vbc]
    let conducting = @{$device}[ic] gt 1e-4
    let terminal = (@{$device}[p] - @{$device}[ib] * @{$device}[vbe]) / (@{$device}[ic] + 1 - conducting)
    let vce = inner + conducting * ((terminal - inner) * (terminal gt inner))
    let vcemax = vcemax + ((vce - vcemax) * (vce gt vcemax))
  end
  let iemax = 0
  foreach device $units
    let emitter = abs(@{$device}[ie])
    let iemax = iemax + ((emitter - iemax) * (emitter gt iemax))
  end

  write discharge_{$powered}.raw v(vdd) v(xdut.gate) v(xdut.drive) v(level) iclamp tjrise vcemax iemax
end
.endc

.end
