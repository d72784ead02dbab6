bias_mm measurement, known answer: copies 51, 49.5 and 50.25 nA of a 100 nA IBIAS
* expect ibias_na 100.0
* expect igm_err_pct 2.0
* expect icmp_err_pct -1.0
* expect ilvl_err_pct 0.5
* Ideal sources stand for the tree: IGM and ICMP flow out through vmg and vmc, ILVL in from VDD
* through vml. A swapped ammeter reads -202, -199 or -200.5 %.
.csparam vsupply=1.2
vdd vdd 0 1.2
ib  vdd ibs 100n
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
