tomeli_bias block bench: output currents into their loads' diodes, over supply
* IBIAS: 100 nA source behind 1 Gohm. Loads: the Gm's reference diode (1u/8u NMOS) on IGM,
* the comparator's diode (1u/8u NMOS) on ICMP, the level's PMOS diode (2u/10u) on ILVL.
* Prints igm_na, icmp_na, ilvl_na, ibias_v and ibranch_na (supply plus bias current of the tree
* alone, less its three outputs), from the settled part of a 20 us transient.
.param vdd=1.2
vdd vdd 0 {vdd}
ib vdd ibias 100n
rb vdd ibias 1g
vmg igm igd 0
xdg igd igd 0 0 sg13_lv_nmos w=1u l=8u
vmc icmp icd 0
xdc icd icd 0 0 sg13_lv_nmos w=1u l=8u
xdl ilvl ilvl vdl vdl sg13_lv_pmos w=2u l=10u
vml vdd vdl 0
x1 vdd 0 ibias igm ilvl icmp tomeli_bias
.control
tran 10n 20u
meas tran m_igm avg i(vmg) from=15u to=20u
meas tran m_icmp avg i(vmc) from=15u to=20u
meas tran m_ilvl avg i(vml) from=15u to=20u
meas tran m_vb avg v(ibias) from=15u to=20u
meas tran m_itot avg i(vdd) from=15u to=20u
let igm_na = m_igm*1e9
let icmp_na = m_icmp*1e9
let ilvl_na = m_ilvl*1e9
let ibranch_na = (-m_itot)*1e9 - igm_na - icmp_na - ilvl_na
echo "igm_na = $&igm_na"
echo "icmp_na = $&icmp_na"
echo "ilvl_na = $&ilvl_na"
let ibias_v = m_vb
echo "ibias_v = $&ibias_v"
echo "ibranch_na = $&ibranch_na"
.endc
.end
