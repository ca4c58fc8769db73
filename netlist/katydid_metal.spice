* katydid_metal: rail and ground metal of the clamp array
* Estimate until the array is drawn; the layout script then writes this file from the drawn widths.

.subckt katydid_metal VDD VDDC VSSC VSS

* rail strap
* 0.1 Ohm: TopMetal1 and TopMetal2 in parallel over the 90 um core come to about 0.02 Ohm,
* and the via stacks down to each collector are taken as the rest
RRAIL VDD VDDC 0.1

* ground strap
* 0.1 Ohm: the same stack and vias to the emitters
RGND VSSC VSS 0.1

.ends katydid_metal
