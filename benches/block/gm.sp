tomeli_gm block bench: DC transfer, output resistance and the operating point of the gm/ID table
* The transconductor alone: IGM = 50 nA from a source (the bias tree's copy), INP at VDD, INM
* swept 0 to 55 mV below it, OUT held at 0.5 V; then OUT swept 0.3 to 0.8 V at balance.
* Prints gm0_us (first 1 mV), g50_us, dev_pct, ioff_na (OUT current at balance, into OUT),
* rout_gohm_lo / _hi (OUT 0.4 to 0.5 V and 0.65 to 0.75 V), idd_ua, and gm/ID of the table rows.
.param vdd=1.2
vdd  vdd 0 {vdd}
vinp inp 0 {vdd}
vinn inn 0 {vdd}
vo   out 0 0.5
ib   vdd igm 50n
x1   vdd 0 inp inn out igm tomeli_gm
.control
op
let idd_ua = -i(vdd)*1e6 - 0.05
echo "idd_ua = $&idd_ua"
let gmid_pair_top = @n.x1.xmp1.nsg13_lv_nmos[gm]/@n.x1.xmp1.nsg13_lv_nmos[ids]
let gmid_tail = @n.x1.xmt1.nsg13_lv_nmos[gm]/@n.x1.xmt1.nsg13_lv_nmos[ids]
let gmid_load = @n.x1.xlp.nsg13_lv_pmos[gm]/@n.x1.xlp.nsg13_lv_pmos[ids]
let gmid_nmirror = @n.x1.xnm2.nsg13_lv_nmos[gm]/@n.x1.xnm2.nsg13_lv_nmos[ids]
let itail_unit_na = @n.x1.xmt1.nsg13_lv_nmos[ids]*1e9
echo "gmid_pair_top = $&gmid_pair_top"
echo "gmid_tail = $&gmid_tail"
echo "gmid_load = $&gmid_load"
echo "gmid_nmirror = $&gmid_nmirror"
echo "itail_unit_na = $&itail_unit_na"
dc vinn 1.2 1.145 -0.001
let io = i(vo)
let gm0_us = (io[1]-io[0])/0.001*1e6
let g50_us = (io[50]-io[0])/0.05*1e6
let dev_pct = (g50_us/gm0_us-1)*100
let ioff_na = io[0]*1e9
echo "gm0_us = $&gm0_us"
echo "g50_us = $&g50_us"
echo "dev_pct = $&dev_pct"
echo "ioff_na = $&ioff_na"
dc vo 0.3 0.8 0.05
let iv = i(vo)
let rout_gohm_lo = 0.1/(iv[2]-iv[4])/1e9
let rout_gohm_hi = 0.1/(iv[7]-iv[9])/1e9
echo "rout_gohm_lo = $&rout_gohm_lo"
echo "rout_gohm_hi = $&rout_gohm_hi"
.endc
.end
