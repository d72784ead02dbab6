tomeli_integ block bench: reset level, VREF and switch opening at the 1 mA and 100 uA ramps
* Two instances, each with its own VDD source (the bias sink's 50 nA is drawn from it too):
*   A: 200 nA into VINT (the 1 mA ramp, 0.1 V/us), reset every 3 us from 4 us on (19 resets)
*   B:  20 nA into VINT (the 100 uA ramp, 10 mV/us), reset every 30 us from 31 us on
* Both start held (RST high, as HOLD at power-up) until 1 us. RST comes from a kit inverter
* (sg13g2_inv_1, own supply) fed by a PWL that goes low for 80 ns at each reset; RST carries
* the 20 fF route estimate of the afe. ILVL: a 50 nA sink behind 1 Mohm (the bias tree's NMOS
* output). VINT: the current source plus 50 fF (comparator gate, Gm and DAC drains, 150 um of
* route). VREF: 10 fF (the comparator gate).
* Prints: vrst_v (static VRST, B after 29 us of idle), vref_v, dv_v, vopen_mv (VINT when RST
* falls through VDD/2, minus the static VRST) at 200 nA (19th reset, at 58 us) and 20 nA (2nd),
* boost_ua (supply of A 70 ns into its last reset: the settled boost plus the 0.2 uA static),
* ipeak_ua (peak supply while RST is high: the internal inverter and the boost nodes charging),
* istatic_ua (B, idle), iavg_ua (A, whole periods from 40 to 58 us), vrst_peak_mv and
* vrst_end_mv (VRST of A during its last reset, peak and 70 ns in, minus the static VRST).
* The static VRST is taken from B (same circuit, 29 us idle); A's own idle VRST is printed too.
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=1 rshunt=1e12
.param vdd=1.2
vda  vdda 0 {vdd}
vdb  vddb 0 {vdd}
vdl  vddl 0 {vdd}
vsg  vsig 0 {vdd}

* ---- instance A: 200 nA, period 3 us ----
vpa  pa pa1 pulse(1.2 0 4u 2n 2n 78n 3u)
vpa1 pa1 0 pwl(0 -1.2 1u -1.2 1.002u 0)
xia  rsta pa vddl 0 sg13g2_inv_1
cra  rsta 0 20f
iia  vsig vinta 200n
cva  vinta 0 50f
ila  ilr 0 50n
rla  ilva ilr 1meg
cfa  vrefa 0 10f
xa   vdda 0 vinta rsta ilva vrefa tomeli_integ

* ---- instance B: 20 nA, period 30 us ----
vpb  pb 0 pwl(0 0 1u 0 1.002u 1.2 31u 1.2 31.002u 0 31.08u 0 31.082u 1.2 61u 1.2 61.002u 0
+ 61.08u 0 61.082u 1.2)
xib  rstb pb vddl 0 sg13g2_inv_1
crb  rstb 0 20f
iib  vsig vintb 20n
cvb  vintb 0 50f
ilb  ilrb 0 50n
rlb  ilvb ilrb 1meg
cfb  vrefb 0 10f
xb   vddb 0 vintb rstb ilvb vrefb tomeli_integ

.tran 2n 62u 0 10n
.save v(vinta) v(rsta) v(vrefa) v(xa.vrst) v(vintb) v(rstb) v(vrefb) v(xb.vrst) i(vda) i(vdb)
.save v(xa.lr) v(ilva) v(xa.db) v(xa.gb)
.control
run
meas tran vrst_v find v(xb.vrst) at=60.9u
meas tran vref_v find v(vrefb) at=60.9u
meas tran vrsta_pre find v(xa.vrst) at=57.95u
meas tran vrefa_pre find v(vrefa) at=57.95u
meas tran vo_a find v(vinta) when v(rsta)=0.6 fall=20
meas tran vo_b find v(vintb) when v(rstb)=0.6 fall=3
meas tran tra when v(rsta)=0.6 rise=19
meas tran tfa when v(rsta)=0.6 fall=20
meas tran imin min i(vda) from=$&tra to=$&tfa
meas tran ist avg i(vdb) from=40u to=60u
meas tran iav avg i(vda) from=40u to=58u
meas tran vrmax max v(xa.vrst) from=$&tra to=$&tfa
let tb = tra + 70e-9
meas tran ibst find i(vda) at=$&tb
meas tran vrend find v(xa.vrst) at=$&tb
let dv_v = vref_v - vrst_v
let vopen_200n_mv = (vo_a - vrst_v)*1e3
let vopen_20n_mv = (vo_b - vrst_v)*1e3
let ipeak_ua = -imin*1e6
let boost_ua = -ibst*1e6
let vrst_end_mv = (vrend - vrst_v)*1e3
let istatic_ua = -ist*1e6
let iavg_ua = -iav*1e6
let vrst_rise_mv = (vrmax - vrst_v)*1e3
echo "vrst_v = $&vrst_v"
echo "vref_v = $&vref_v"
echo "dv_v = $&dv_v"
echo "vopen_200n_mv = $&vopen_200n_mv"
echo "vopen_20n_mv = $&vopen_20n_mv"
echo "boost_ua = $&boost_ua"
echo "ipeak_ua = $&ipeak_ua"
echo "istatic_ua = $&istatic_ua"
echo "iavg_ua = $&iavg_ua"
echo "vrst_a_idle_v = $&vrsta_pre"
echo "vref_a_idle_v = $&vrefa_pre"
echo "vrst_peak_mv = $&vrst_rise_mv"
echo "vrst_end_mv = $&vrst_end_mv"
.endc
.end
