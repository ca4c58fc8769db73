katydid discharge: {ipulse} A for 100 ns from 50 Ohm into an unpowered and a powered rail
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid_array.spice
.include ../netlist/katydid_devices.spice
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

* both conditions in one run, so that they share one mismatch draw
foreach powered 0 1
  alterparam powered = $powered
  reset
  * a reset drops the save list, so it is given again for each condition
  save v(vdd) v(xdut.gate) v(xdut.drive) v(level)
  foreach device $driver $units
    save @{$device}[ic]
  end
  foreach node $collectors $emitters
    save $node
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
  * VCE from each device's own collector and emitter nodes: a unit's npn13G2 emits into EI, above
  * its ballast, and Q1 into B2
  let vcemax = 0
  let index = 1
  let devices = $array_units + 1
  while index le devices
    let vce = $collectors[$&index] - $emitters[$&index]
    let vcemax = vcemax + ((vce - vcemax) * (vce gt vcemax))
    let index = index + 1
  end
  let iemax = 0
  foreach device $units
    let emitter = abs(@{$device}[ie])
    let iemax = iemax + ((emitter - iemax) * (emitter gt iemax))
  end

  let iefinger = iemax / $unit_nx
  write discharge_{$powered}.raw v(vdd) v(xdut.gate) v(xdut.drive) v(level) iclamp tjrise vcemax iemax iefinger
end
.endc

.end
