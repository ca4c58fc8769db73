* katydid: power-rail ESD clamp top level

.subckt katydid VDD VSS
XDET VDD GATE TAP VSS katydid_detector
XTRIG VDD GATE TAP DRIVE BASE VSS katydid_trigger
XOUT DRIVE BASE VSS katydid_outdiode
XREV VDD VSS katydid_reverse
XARRAY VDDC BASE VSSC katydid_array
XMETAL VDD VDDC VSSC VSS katydid_metal
.ends katydid
