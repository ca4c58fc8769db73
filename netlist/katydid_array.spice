* katydid_array: Darlington npn13G2 clamp array with base bleeds
* Placeholder parent until the array is drawn: no bus metal, estimated spine capacitance.

.subckt katydid_array VDDC BASE VSSC

XDRIVE VDDC BASE B2 VSSC katydid_drive

XQ2_1 VDDC B2 VSSC katydid_unit
XQ2_2 VDDC B2 VSSC katydid_unit
XQ2_3 VDDC B2 VSSC katydid_unit
XQ2_4 VDDC B2 VSSC katydid_unit
XQ2_5 VDDC B2 VSSC katydid_unit
XQ2_6 VDDC B2 VSSC katydid_unit
XQ2_7 VDDC B2 VSSC katydid_unit
XQ2_8 VDDC B2 VSSC katydid_unit
XQ2_9 VDDC B2 VSSC katydid_unit
XQ2_10 VDDC B2 VSSC katydid_unit
XQ2_11 VDDC B2 VSSC katydid_unit
XQ2_12 VDDC B2 VSSC katydid_unit
XQ2_13 VDDC B2 VSSC katydid_unit
XQ2_14 VDDC B2 VSSC katydid_unit
XQ2_15 VDDC B2 VSSC katydid_unit
XQ2_16 VDDC B2 VSSC katydid_unit
XQ2_17 VDDC B2 VSSC katydid_unit
XQ2_18 VDDC B2 VSSC katydid_unit
XQ2_19 VDDC B2 VSSC katydid_unit
XQ2_20 VDDC B2 VSSC katydid_unit

* estimated wire loads
CWBASE BASE VSSC 5f
CWB2 B2 VSSC 20f

.ends katydid_array
