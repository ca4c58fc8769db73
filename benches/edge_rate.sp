katydid edge rate: 0.5 A for 100 ns from 50 Ohm with {edge} ns edges into an unpowered and a powered rail
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid_array.spice
.include ../netlist/katydid_devices.spice
.include ../netlist/katydid.spice

.option num_threads=1

* conditions
* The discharge bench's pulse and rails, with its rise and fall slowed to {edge} ns. powered = 1
* holds the rail at the supply for 3 us first, so that GATE settles near VDD.
.param edge = 20
.param rise = {edge * 1n}
.param powered = 0
.param settle = {powered * 3u}
.param fall_end = {settle + 2 * rise + 100n}

* pulse source
VPULSE PULSE 0 PULSE({powered * vdd} {ipulse*50+3.5} {settle} {rise} {rise} 100n 20u)
RPULSE PULSE VDD 50
CDEC VDD 0 100p
* the pulse current and the edge, for the windows
VLEVEL LEVEL 0 {ipulse}
VEDGE EDGE 0 {edge}

* rail supply
* behind its near-ideal diode, as in the discharge bench; it steps up 2 ns after the fall has ended
VHOLD HOLD 0 PWL(0 0 10n {powered * vdd} {fall_end + 2n} {powered * vdd} {fall_end + 4n} {vdd})
DHOLD HOLD VDD hold_diode temp=27
.model hold_diode D(is=1e-9 n=0.02)

XDUT VDD 0 katydid

* time grid through the rise
* A group of breakpoints every 1 ns from the pulse's start to 5 ns past the end of its rise, wherever
* on the edge the array snaps on. A grid that ends 5 ns into the pulse, as the discharge bench's does,
* stopped a 20 ns edge with a time step too small. The discharge bench's 40 ps spacing took up to three
* times as long at 100 ns and moved the peaks by 11 mV at most
VGRID GRID 0 PULSE(0 1 {settle} 10p 10p 10p 1n {ceil((rise + 5n) / 1n)})
RGRID GRID 0 1k

.control
foreach powered 0 1
  alterparam powered = $powered
  reset
  save v(vdd) v(xdut.drive) v(level) v(edge)
  foreach device $driver $units
    save @{$device}[ic]
  end
  * long enough for the recovery window after the slowest edge's fall
  let stop = 3u * $powered + 2.5u
  tran 0.1n $&stop 0 0.2n

  let iclamp = 0
  foreach device $driver $units
    let iclamp = iclamp + @{$device}[ic]
  end
  write edge_rate_{$powered}.raw v(vdd) v(xdut.drive) v(level) v(edge) iclamp
end
.endc

.end
