katydid hbm: {hbm} kV human-body model into an unpowered rail, then held at {vdd}
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid_array.spice
.include ../netlist/katydid_devices.spice
.include ../netlist/katydid.spice

.option num_threads=1
* A -4 kV event into the drawn macro stopped at 4.4 ns at the slow corner on the default charge
* tolerance, with the rail near -1.1 V. With 0.1 fC, or with gmin at 3 pS, it finishes, and the
* two give the same figures (rail -1.287 V, 10.2 K).
.option chgtol=1e-13

* human-body model network
CHBM HBM 0 100p IC={hbm*1000}
RHBM HBM SERIES 1.5k
LHBM SERIES TESTER 7.5u
VNETWORK TESTER RELAY 0
CDEC VDD 0 100p IC=0

* tester relays at the release, 2 us
* Each relay is a conductance swept on a log scale over 100 ns, from 1 mOhm to 1 GOhm for the
* network and from 1 GOhm to 1 Ohm for the supply. We avoid an abrupt open because it would
* force the inductor's current into the open contact.
VOPEN OPEN 0 PWL(0 3 2u 3 2.1u -9)
VCLOSE CLOSE 0 PWL(0 -9 2u -9 2.1u 0)
BNETWORK RELAY VDD I = v(relay, vdd) * pow(10, v(open))
VHOLD HOLD 0 {vdd}
BHOLD VDD HOLD I = v(vdd, hold) * pow(10, v(close))

* signed level for the figures
VLEVEL LEVEL 0 {hbm}

XDUT VDD 0 katydid

* time grid through the turn-on
* Breakpoints every 10 ps for the first 5 ns, as in the discharge bench. A 4 kV run without them
* stepped into the array's snap near 1 ns and stopped.
VGRID GRID 0 PULSE(0 1 0 10p 10p 10p 40p 125)
RGRID GRID 0 1k

.control
save v(vdd) v(level) i(vnetwork)
foreach device $driver $units
  save @{$device}[ic]
end
foreach node $thermal
  save $node
end

tran 0.2n 4u 0 2n uic

* clamp current and self-heating
let inetwork = i(vnetwork)
let iclamp = 0
foreach device $driver $units
  let iclamp = iclamp + @{$device}[ic]
end
let tjrise = 0
foreach node $thermal
  let tjrise = tjrise + (($node - tjrise) * ($node gt tjrise))
end

write hbm.raw v(vdd) v(level) inetwork iclamp tjrise
.endc

.end
