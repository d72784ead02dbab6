startup: first pulse after power-up in the logic's reset state (R3)
.csparam vsupply={vdd}
.include $ROOT/spice/tomeli_afe.sp
vdd   vdd 0 pwl(0 0 10u {vdd})
rsh   vdd inn 50
iload inn 0 pwl(0 0 10u 100u)
ibias vdd ibias pwl(0 0 10u 100n)
rbias vdd ibias 1g
* SHORT and HOLD: inverters whose inputs rise at 1 ms
vhs   hsrc 0 pwl(0 0 1m 0 1.000002m {vdd})
xih   hold hsrc vdd 0 sg13g2_inv_1
xis   short hsrc vdd 0 sg13g2_inv_1
* DAC code c5..c0 from the search: inverter input low makes the bit 1
.param trim=1 c0=0 c1=0 c2=0 c3=0 c4=0 c5=0
eb0   b0 0 vdd 0 {1-c0}
eb1   b1 0 vdd 0 {1-c1}
eb2   b2 0 vdd 0 {1-c2}
eb3   b3 0 vdd 0 {1-c3}
eb4   b4 0 vdd 0 {1-c4}
eb5   b5 0 vdd 0 {1-c5}
xd0   d0 b0 vdd 0 sg13g2_inv_1
xd1   d1 b1 vdd 0 sg13g2_inv_1
xd2   d2 b2 vdd 0 sg13g2_inv_1
xd3   d3 b3 vdd 0 sg13g2_inv_1
xd4   d4 b4 vdd 0 sg13g2_inv_1
xd5   d5 b5 vdd 0 sg13g2_inv_1
xdut  vdd 0 vdd inn ibias short hold d0 d1 d2 d3 d4 d5 pulse tomeli_afe
xload pl pulse vdd 0 sg13g2_inv_1
cload pulse 0 50f
.if (trim == 1)
.include $ROOT/benches/trim.inc
.endif
.include $ROOT/benches/meas/trim.ctl
.save v(pulse) v(hold) v(xdut.vint)
.control
tran 100n 1.3m 0 200n
.endc
.include $ROOT/benches/meas/startup.ctl
.end
