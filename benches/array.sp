katydid array: collector voltage with 0.5 A into VDDC and BASE driven from 3.3 V through 1 kOhm
.include ../netlist/katydid_array.spice

.option num_threads=1

* clamp current
* ramped in 10 ns and held; the devices' self-heating settles within 30 ns, so the last 100 ns are averaged
ICLAMP 0 VDDC PWL(0 0 10n 0.5 200n 0.5)

* base drive
* a stiff stand-in for the trigger, about 1 mA into BASE
VDRIVE DRIVE 0 PWL(0 0 10n 3.3 200n 3.3)
RDRIVE DRIVE BASE 1k

XDUT VDDC BASE 0 VDDF_L VDDF_R katydid_array

.control
save v(vddc) v(base)
tran 0.1n 200n
meas tran vddc_v avg v(vddc) from=100n to=200n
meas tran base_v avg v(base) from=100n to=200n
echo "vddc_v = $&vddc_v"
echo "base_v = $&base_v"
.endc

.end
