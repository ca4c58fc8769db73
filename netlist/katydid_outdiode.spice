* katydid_outdiode: series output diode

.subckt katydid_outdiode DRIVE BASE VSS

* one emitter carries the 30 uA trigger current at about 0.78 V
XQD DRIVE DRIVE BASE VSS npn13G2 Nx=1

.ends katydid_outdiode
