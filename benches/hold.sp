katydid hold: 50 Ohm source ramped to {over} V above the clamp's onset and held
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid_array.spice
.include ../netlist/katydid.spice

.option num_threads=1

* source level
* VLEVEL is set from the onset found below; VSHAPE ramps the source to it in 100 ns
VLEVEL LEVEL 0 0
VOVER OVER 0 {over}
VSHAPE SHAPE 0 PWL(0 0 100n 1)
BSRC SRC 0 V = v(level) * v(shape)
RSRC SRC VDD 50
CDEC VDD 0 100p
XDUT VDD 0 katydid

.control
save v(vdd) v(src) v(over)

* onset: the source level at which the macro draws 0.1 mA
alter @vshape[pwl] = [ 0 1 1 1 ]
dc VLEVEL 0.5 4 0.002
let isrc = (v(src) - v(vdd)) / 50
meas dc onset_v when isrc=1e-4 cross=1
if onset_v < 0.6
  echo "hold: the macro draws 0.1 mA at the sweep's start"
  quit 1
end
let level = onset_v + v(over)[0]
alter vlevel dc = $&level
alter @vshape[pwl] = [ 0 0 100n 1 ]
echo "source_v = $&level"

* trapezoidal integration and 20 ps steps: gear with coarse steps damps the relaxation, and the
* clamp's 77 and 200 MHz relaxations showed with steps of up to 20 ps. Half the steps of the 10 ps
* used before, for swings that moved in the third digit
option method=trap
tran 20p 400n 0 20p
write hold.raw v(vdd)
.endc

.end
