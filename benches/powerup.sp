katydid power-up: 10 ns step, then a 0.1 ms ramp, from an unpowered rail
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid_array.spice
.include ../netlist/katydid_devices.spice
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
foreach device $driver $units
  save @{$device}[ic]
end

tran 1n 12u
let iclamp = 0
foreach device $driver $units
  let iclamp = iclamp + @{$device}[ic]
end
write powerup_step.raw iclamp

* a reset drops the save list, so each run after one gives it again
reset
alter @vshape[pwl] = [ 0 0 100u 1 ]
foreach device $driver $units
  save @{$device}[ic]
end
tran 0.2u 0.2m
let iclamp = 0
foreach device $driver $units
  let iclamp = iclamp + @{$device}[ic]
end
write powerup_ramp.raw iclamp

* step again with the resistors at the kit's worst-case sheet (cornerRES.lib, res_wcs). At the fast
* corner this is the hot crossing, where R_det is highest and GATE's time constant longest, so GATE
* releases MP last. The reset re-reads the deck, which restores the step shape.
alterparam rsh_rhigh = 1700
alterparam rsh_rppd = 286
alterparam rsh_rsil = 7.98
reset
foreach device $driver $units
  save @{$device}[ic]
end
tran 1n 12u
let iclamp = 0
foreach device $driver $units
  let iclamp = iclamp + @{$device}[ic]
end
write powerup_step_wcs.raw iclamp
.endc

.end
