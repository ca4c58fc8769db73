katydid negative discharge: -0.5 A for 100 ns from 50 Ohm into an unpowered rail
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid_array.spice
.include ../netlist/katydid_devices.spice
.include ../netlist/katydid.spice

.option num_threads=1

* tolerances
* Looser than the sign-off's reltol of 1e-4, because a macro without its reverse diode pulls the
* rail to about -4.2 V, and there the array's inverse-mode turn-on stopped the run at Q1.
.option reltol=3e-3 vntol=1e-4

* pulse source
* open-circuit level chosen so that 0.5 A flows out of a rail at -1 V
VPULSE PULSE 0 PULSE(0 -26 0 2n 2n 100n 10u)
RPULSE PULSE VDD 50
CDEC VDD 0 100p

* rail hold after the pulse, as in the discharge bench
* The supply rests at -30 V during the pulse, because at 0 V its near-ideal diode would clamp the
* negative rail at VSS by itself. It then ramps up in 10 ns, as in a power-up step, because a 2 ns
* jump from the negative rail stops the fast corner at the output diode.
VHOLD HOLD 0 PWL(0 -30 104n -30 106n 0 110n 0 120n {vdd})
DHOLD HOLD VDD hold_diode temp=27
.model hold_diode D(is=1e-9 n=0.02)

XDUT VDD 0 katydid

* time grid through the edge
VGRID GRID 0 PULSE(0 1 0 10p 10p 10p 40p 125)
RGRID GRID 0 1k

.control
save v(vdd) v(xdut.xarray.b2) i(vpulse)
foreach device $driver $units
  save @{$device}[ic]
end

tran 0.1n 2.2u 0 0.2n

let iclamp = 0
foreach device $driver $units
  let iclamp = iclamp + @{$device}[ic]
end
let ipulse = i(vpulse)
write negative.raw v(vdd) v(xdut.xarray.b2) ipulse iclamp
.endc

.end
