katydid stability: loop gain at BASE with the clamp holding 0.5 A
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid_array.spice

.option num_threads=1

* bench load
* the discharge source at DC, 0.5 A into a 3.5 V rail
VPULSE PULSE 0 {0.5*50+3.5}
RPULSE PULSE VDD 50
CDEC VDD 0 100p

* domain supply behind its diode, as in the discharge bench; off while the clamp holds the rail
VHOLD HOLD 0 {vdd}
DHOLD HOLD VDD hold_diode temp=27
.model hold_diode D(is=1e-9 n=0.02)

* macro, wired as katydid with the loop broken at BASE
XDET VDD GATE 0 katydid_detector
XTRIG VDD GATE DRIVE BACK 0 katydid_trigger
XOUT DRIVE BACK 0 katydid_outdiode
VINJ FWD BACK DC 0 AC 1
IINJ 0 BACK DC 0 AC 0
XARRAY VDDC FWD VSSC katydid_array
XMETAL VDD VDDC VSSC 0 katydid_metal

.control
save v(fwd) v(back) i(vinj)
ac dec 20 1k 10g
write stability_v.raw v(fwd) v(back)

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 10g
let ifwd = -i(vinj)
let iback = 1 + i(vinj)
write stability_i.raw ifwd iback
.endc

.end
