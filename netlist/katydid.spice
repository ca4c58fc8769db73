* katydid: power-rail ESD clamp top level

.subckt katydid VDD VSS
XDET VDD_DET GATE_DET TAP_DET VSS_DET katydid_detector
XTRIG VDD_TRIG GATE TAP DRIVE BASE_TRIG VSS_TRIG katydid_trigger
XOUT DRIVE_OUT BASE_OUT VSS_OUT katydid_outdiode
XREV VDD_REV VSS_REV katydid_reverse
XARRAY VDDC BASE VSSC VDDF_L VDDF_R katydid_array
XMETAL VDD VSS VDDC VSSC VDDF_L VDDF_R VDD_DET VSS_DET VDD_TRIG VSS_TRIG VSS_OUT VDD_REV VSS_REV
+ GATE_DET GATE TAP_DET TAP DRIVE DRIVE_OUT BASE_TRIG BASE_OUT BASE katydid_metal
.ends katydid
