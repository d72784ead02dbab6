tomeli_inswitch block bench: switch resistance and off-state leakage
* INP at VDD, INN 50 mV below (1 mA through the shunt). Metering (SHORT = 0): GN is pulled from
* a source 10 mV away through the on switch, giving Ron; with GN held at INN the current into GN
* is what the block leaks into its output node (the off switch's subthreshold current with 50 mV
* across it, plus the switches' gate tunnelling), at 27 C and at 70 C. Shorting (SHORT = 1): GN
* follows INP.
* Prints ron_kohm, ileak_pa, ileak_70c_pa, gn_short_mv (GN - INP with SHORT = 1, in mV).
.param vdd=1.2
vdd  vdd 0 {vdd}
vp   inp 0 {vdd}
vn   inn 0 1.15
vs   short 0 0
vgn  gn gnx 0
vt   gnx 0 1.14
x1   vdd 0 inp inn short gp gn tomeli_inswitch
.control
op
let ron_kohm = 0.01/i(vgn)/1e3
echo "ron_kohm = $&ron_kohm"
* at equal INN and GN the on switch's channel carries nothing: what flows is leakage into GN
alter vt = 1.15
op
let ileak_pa = abs(i(vgn))*1e12
echo "ileak_pa = $&ileak_pa"
option temp = 70
op
let ileak_70c_pa = abs(i(vgn))*1e12
echo "ileak_70c_pa = $&ileak_70c_pa"
option temp = 27
alter vs = 1.2
alter vt = 1.2
op
let gn_short_mv = (v(gn) - v(inp))*1e3
echo "gn_short_mv = $&gn_short_mv"
.endc
.end
