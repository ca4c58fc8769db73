katydid macro: 0.5 A for 100 ns from 50 Ohm into the unpowered rail of the drawn macro

.option num_threads=1

* pulse source
* open-circuit level chosen so that 0.5 A flows into a rail at 3.5 V
VPULSE PULSE 0 PULSE(0 28.5 0 2n 2n 100n 10u)
RPULSE PULSE VDD 50
CDEC VDD 0 100p

XDUT VDD 0 katydid

* time grid through the turn-on
* breakpoints every 10 ps for the first 5 ns, as in the discharge bench, so that the step control
* does not step into the array's snap
VGRID GRID 0 PULSE(0 1 0 10p 10p 10p 40p 125)
RGRID GRID 0 1k

.control
save v(vdd)
tran 10p 110n
meas tran rail_v max v(vdd) from=10n to=102n
meas tran rail_avg_v avg v(vdd) from=10n to=102n
if rail_v > 0
  echo "rail_v = $&rail_v"
  echo "rail_avg_v = $&rail_avg_v"
end
.endc

.end
