katydid stability: loop gain at BASE and B2 over the operating points of a 50 Ohm source
.include ../netlist/katydid_metal.spice
.include ../netlist/katydid_array.spice
.include ../netlist/katydid_devices.spice

.option num_threads=1

* convergence
* A 1 TOhm shunt from every node to ground, a few picoamperes at most. At the slow corner and -40 C
* the operating point on the holding branch near 22 V of source failed with gmin and source
* stepping from the weaker driver on, and with the shunt it converges; the loop gains are unchanged.
.option rshunt=1e12

* bench load
* the discharge bench's 50 Ohm source, held at DC levels from below the threshold to 0.5 A
* The PWL ramps the source to a scan level for the held transients below; DC and AC runs use its DC value
VSRC SRC 0 DC 0 PWL(0 0 100n 0)
RSRC SRC VDD 50
CDEC VDD 0 100p

* domain supply behind its diode, as in the discharge bench; off over the whole scan, which starts
* above the supply
VHOLD HOLD 0 {vdd}
DHOLD HOLD VDD hold_diode temp=27
.model hold_diode D(is=1e-9 n=0.02)

* macro, wired as katydid and katydid_array with two loop breaks
* The array's bus metal is left out here, because a break inside the generated parent
* would need a second copy of it; the top cell's metal stays in, with the plates' bottoms
* (VDDF_L, VDDF_R) on VDDC.
XDET VDD_DET GATE_DET TAP_DET VSS_DET katydid_detector
XTRIG VDD_TRIG GATE TAP DRIVE BASE_TRIG VSS_TRIG katydid_trigger
XOUT DRIVE_OUT BASE_OUT VSS_OUT katydid_outdiode
XREV VDD_REV VSS_REV katydid_reverse
VINJ FWD BACK DC 0 AC 0
IINJ 0 BACK DC 0 AC 0
XDRIVE VDDC FWD B2BACK VSSC katydid_drive
VINJB2 B2FWD B2BACK DC 0 AC 0
IINJB2 0 B2BACK DC 0 AC 0
XUNITS VDDC B2FWD VSSC katydid_units
XMETAL VDD 0 VDDC VSSC VDDC VDDC VDD_DET VSS_DET VDD_TRIG VSS_TRIG VSS_OUT VDD_REV VSS_REV
+ GATE_DET GATE TAP_DET TAP DRIVE DRIVE_OUT BASE_TRIG BASE_OUT BACK katydid_metal

.control
save v(vdd) v(src) i(vsrc) v(fwd) v(back) i(vinj) v(b2fwd) v(b2back) i(vinjb2)
set appendwrite

* start of the scan
* 50 mV of source level below the point where the macro draws 0.1 mA
dc VSRC 0.5 4 0.002
let isrc = -i(vsrc)
meas dc onset_v when isrc=1e-4 cross=1
if onset_v < 0.6
  echo "stability: the macro draws 0.1 mA at the sweep's start"
  quit 1
end
let next = onset_v - 0.05
set level = "$&next"
let next = onset_v + 0.8
set fine_to = "$&next"

* trigger branch and snap in 25 mV steps, then the holding branch in 15 % steps to 28.5 V,
* which drives 0.5 A into the rail; loop variables are strings because every analysis
* starts a new plot and leaves the old vectors behind
set points = 0
set last = 0
dowhile $last = 0
  alter vsrc dc = $level
  op
  let isrc = -i(vsrc)
  write stability.raw v(vdd) isrc

  * each loop's return ratio at the sweep's lowest frequency, from Tian's two runs, carried from
  * plot to plot as strings
  set held = 0
  alter @vinj[acmag] = 1
  ac dec 20 100k 10g
  write stability.raw v(fwd) v(back)
  let voltage_gain = -v(back)[0] / v(fwd)[0]
  let gain_re = real(voltage_gain)
  let gain_im = imag(voltage_gain)
  set voltage_re = "$&gain_re"
  set voltage_im = "$&gain_im"
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 100k 10g
  let ifwd = -i(vinj)
  let iback = 1 + i(vinj)
  write stability.raw ifwd iback
  let voltage_gain = $voltage_re + j($voltage_im)
  let current_gain = iback[0] / ifwd[0]
  let ratio = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
  if real(ratio) < -1
    if abs(imag(ratio)) < abs(real(ratio))
      set held = 1
    end
  end
  alter @iinj[acmag] = 0

  alter @vinjb2[acmag] = 1
  ac dec 20 100k 10g
  write stability.raw v(b2fwd) v(b2back)
  let voltage_gain = -v(b2back)[0] / v(b2fwd)[0]
  let gain_re = real(voltage_gain)
  let gain_im = imag(voltage_gain)
  set voltage_re = "$&gain_re"
  set voltage_im = "$&gain_im"
  alter @vinjb2[acmag] = 0
  alter @iinjb2[acmag] = 1
  ac dec 20 100k 10g
  let ifwd = -i(vinjb2)
  let iback = 1 + i(vinjb2)
  write stability.raw ifwd iback
  let voltage_gain = $voltage_re + j($voltage_im)
  let current_gain = iback[0] / ifwd[0]
  let ratio = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
  if real(ratio) < -1
    if abs(imag(ratio)) < abs(real(ratio))
      set held = 1
    end
  end
  alter @iinjb2[acmag] = 0

  * held source where either loop shows positive feedback, which no margin can judge: the source
  * ramped to the level in 100 ns and held, trapezoidal with 10 ps steps
  if $held = 1
    alter @vsrc[pwl] = [ 0 0 100n $level ]
    option method=trap
    tran 10p 400n 0 10p
    option method=gear
    write stability_hold.raw v(vdd) v(src)
  end

  let count = $points + 1
  set points = "$&count"
  if $level >= 28.5
    set last = 1
  end
  if $level < $fine_to
    let next = $level + 0.025
  else
    let next = $level * 1.15
  end
  if next > 28.5
    let next = 28.5
  end
  set level = "$&next"
end
.endc

.end
