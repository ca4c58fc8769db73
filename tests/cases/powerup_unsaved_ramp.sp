power-up runs with no save list after the reset before the ramp
* The power-up bench's step, ramp and second step, in its order, on two built-in diodes. No save
* follows the reset before the ramp, so its iclamp is one number.

VSHAPE SHAPE 0 PWL(0 0 10n 1)
BSUP SUP 0 V = 1.32 * v(shape)
RSUP SUP VDD {rsup}
CDEC VDD 0 100p
D1 VDD 0 junction
D2 VDD 0 junction
.model junction d is=1e-15 cjo=1p
.param rsup = 1k

.control
set devices = ( d1 d2 )
foreach device $devices
  save @{$device}[id]
end

tran 1n 12u
let iclamp = 0
foreach device $devices
  let iclamp = iclamp + @{$device}[id]
end
write powerup_step.raw iclamp

reset
alter @vshape[pwl] = [ 0 0 100u 1 ]
tran 0.2u 0.2m
let iclamp = 0
foreach device $devices
  let iclamp = iclamp + @{$device}[id]
end
write powerup_ramp.raw iclamp

alterparam rsup = 2k
reset
foreach device $devices
  save @{$device}[id]
end
tran 1n 12u
let iclamp = 0
foreach device $devices
  let iclamp = iclamp + @{$device}[id]
end
write powerup_step_wcs.raw iclamp
.endc

.end
