bias_mm measurement, missing input: no current into IBIAS, which must fail
* expect fail
* bias_known.sp with the IBIAS source at zero.
.csparam vsupply=1.2
vdd vdd 0 1.2
ib  vdd ibs 0
vmb ibs ibias 0
rb  ibias 0 1k
ig  0 igm 51n
vmg igm igd 0
rg  igd 0 1k
ic  0 icmp 49.5n
vmc icmp icd 0
rc  icd 0 1k
vml vdd vdl 0
il  vdl 0 50.25n
.control
op
.endc
.include ../../benches/meas/bias_mm.ctl
.end
