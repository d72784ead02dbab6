bias_mm: bias mirror copies in their loads, for mismatch samples
.csparam vsupply={vdd}
vdd   vdd 0 {vdd}
* IBIAS: 100 nA behind 1 Gohm, through an ammeter
ibias vdd ibs 100n
rbias vdd ibs 1g
vmb   ibs ibias 0
xb    vdd 0 ibias igm ilvl icmp tomeli_bias
* IGM into the Gm's reference diode, ICMP into the comparator's diode
vmg   igm igd 0
xdg   igd igd 0 0 sg13_lv_nmos w=1u l=8u
vmc   icmp icd 0
xdc   icd icd 0 0 sg13_lv_nmos w=1u l=8u
* ILVL out of the integrator's PMOS diode
vml   vdd vdl 0
xdl   ilvl ilvl vdl vdl sg13_lv_pmos w=1u l=4u
.control
op
.endc
.include $ROOT/benches/meas/bias_mm.ctl
.end
