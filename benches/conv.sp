conv: the whole front end converts a load current into pulses (transistors)
.csparam iload_a={iload}
.csparam vsupply={vdd}
* pulses measured (benches/meas/conv.ctl): 10, or 5 under 50 uA, where a period is 60 us and more
.param npul={iload < 5e-5 ? 5 : 10}
.csparam npul={npul}
.include $ROOT/spice/tomeli_afe.sp
vdd   vdd 0 {vdd}
vam   vdd vmac 0
vab   vdd vbs 0
* external shunt and the load
rsh   vdd inn 50
iload inn 0 pwl(0 0 1u 0 2u {iload})
* bias input: 100 nA behind 1 Gohm
ibias vbs ibias 100n
rbias vbs ibias 1g
* logic drivers: kit inverters from VDD-level sources with 2 ns edges
vhs   hsrc 0 pwl(0 0 20u 0 20.002u {vdd})
xih   hold hsrc vmac 0 sg13g2_inv_1
vlo   lo 0 0
vhi   hi 0 {vdd}
xis   short hi vmac 0 sg13g2_inv_1
* DAC code c5..c0 from the search: inverter input low makes the bit 1
.param trim=1 c0=0 c1=0 c2=0 c3=0 c4=0 c5=0
eb0   b0 0 vmac 0 {1-c0}
eb1   b1 0 vmac 0 {1-c1}
eb2   b2 0 vmac 0 {1-c2}
eb3   b3 0 vmac 0 {1-c3}
eb4   b4 0 vmac 0 {1-c4}
eb5   b5 0 vmac 0 {1-c5}
xd0   d0 b0 vmac 0 sg13g2_inv_1
xd1   d1 b1 vmac 0 sg13g2_inv_1
xd2   d2 b2 vmac 0 sg13g2_inv_1
xd3   d3 b3 vmac 0 sg13g2_inv_1
xd4   d4 b4 vmac 0 sg13g2_inv_1
xd5   d5 b5 vmac 0 sg13g2_inv_1
xdut  vmac 0 vdd inn ibias short hold d0 d1 d2 d3 d4 d5 pulse tomeli_afe
* twin level for the static VRST (not counted in the supply)
ibtw  vdd ibtw 100n
rbtw  vdd ibtw 1g
xbtw  vdd 0 ibtw igtw iltw ictw tomeli_bias
xgtw  igtw igtw 0 0 sg13_lv_nmos w=1u l=8u
xctw  ictw ictw 0 0 sg13_lv_nmos w=1u l=8u
xtwin vdd 0 vitw lo iltw vrtw tomeli_integ
* the SoC's counter input
xload pl pulse vdd 0 sg13g2_inv_1
cload pulse 0 50f
.if (trim == 1)
.include $ROOT/benches/trim.inc
.endif
.include $ROOT/benches/meas/trim.ctl
.save v(pulse) v(xdut.rst) v(xdut.vint) v(xtwin.vrst) i(vam) i(vab)
.control
let tstop = 22e-6 + 12*4e-9/iload_a
* under 50 uA: 5 pulses, to the longest period that the search's threshold (C dV over the window)
* and residual allow with Gm at 3 uS, 25 % under its design value
if npul = 5
  let cdv = $thr_s*66/32768
  let ires = $ires_s
  if ires < 0
    let ires = 0
  end
  let tstop = 22e-6 + 6*cdv/(3e-6*50*iload_a + ires)
end
* largest step: 20 ns at 1 mA, 200 ns at 100 uA (a 150th of the period); 100 ns under 50 uA,
* where 200 ns stopped ngspice at slow ('timestep too small' at a reset)
let tmax = 2e-11/iload_a
if npul = 5
  let tmax = 100n
end
tran 10n $&tstop 0 $&tmax
.endc
.include $ROOT/benches/meas/conv.ctl
.end
