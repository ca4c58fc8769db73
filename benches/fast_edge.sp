katydid fast edge: {level} A for 5 ns with 200 ps edges from 50 Ohm into the unpowered rail, bare or with 100 pF
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid_array.spice
.include ../netlist/katydid_devices.spice
.include ../netlist/katydid.spice

.option num_threads=1

* pulse source
* Open-circuit level chosen, as in the discharge bench, so that {level} flows into a rail at 3.5 V.
* 5 ns between the edges' midpoints. cdec = 1 puts the domain's 100 pF on the rail, and cdec = 0
* leaves the bare macro.
VPULSE PULSE 0 PULSE(0 {level*50+3.5} 0 200p 200p 4.8n 1u)
RPULSE PULSE VDD 50
CDEC VDD 0 {cdec * 100p}

XDUT VDD 0 katydid

* time grid through both edges
* Breakpoints every 10 ps for the whole run, as through the discharge bench's edge, so that the
* step control cannot step into the array's snap.
VGRID GRID 0 PULSE(0 1 0 10p 10p 10p 40p 200)
RGRID GRID 0 1k

.control

save v(vdd) v(pulse) v(xdut.xarray.b2) @{$driver}[ie]
foreach device $driver $units
  save @{$device}[ic]
end
tran 10p 8n 0 10p

* line, clamp and trigger currents
* The trigger's current is what Q1's emitter puts into B2, the array's bases.
let iline = (v(pulse) - v(vdd)) / 50
let iclamp = 0
foreach device $driver $units
  let iclamp = iclamp + @{$device}[ic]
end
let itrigger = -@{$driver}[ie]

write fast_edge.raw v(vdd) v(xdut.xarray.b2) iline iclamp itrigger
.endc

.end
