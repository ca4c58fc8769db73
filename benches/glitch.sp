katydid glitch: supply steps from 1.08 to 1.32 V in 1 and 10 ns, and an overshoot to 1.5 V
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid_array.spice
.include ../netlist/katydid_devices.spice
.include ../netlist/katydid.spice

.option num_threads=1

* supply
* A stiff source behind 2 Ohm that sinks as well as sources, so the rail follows the step down
* again after the overshoot. The transient starts from the operating point at the first level,
* which is the settled rail with GATE near VDD.
.param edge = 1n
.param before = 1.08
.param peak = 1.32
.param after = 1.32
VSUP SUP 0 PWL(0 {before} 100n {before} {100n + edge} {peak} {200n + edge} {peak} {200n + 2 * edge} {after})
RSUP SUP VDD 2
CDEC VDD 0 100p
XDUT VDD 0 katydid

.control

* conditions
* the overshoot starts from a rail settled at 1.32 V and lies outside the operating range
set names = ( step_1ns step_10ns overshoot )
set edges = ( 1n 10n 1n )
set befores = ( 1.08 1.08 1.32 )
set peaks = ( 1.32 1.32 1.5 )

foreach condition 1 2 3
  alterparam edge = $edges[$condition]
  alterparam before = $befores[$condition]
  alterparam peak = $peaks[$condition]
  reset
  * a reset drops the save list, so it is given again for each condition
  save v(vdd) v(xdut.gate) v(xdut.xarray.b2)
  foreach device $driver $units
    save @{$device}[ic]
  end
  tran 1n 2.1u

  let iclamp = 0
  foreach device $driver $units
    let iclamp = iclamp + @{$device}[ic]
  end
  write glitch_{$names[$condition]}.raw v(vdd) v(xdut.gate) v(xdut.xarray.b2) iclamp
end
.endc

.end
