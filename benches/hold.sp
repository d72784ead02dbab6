hold: PULSE stays quiet while HOLD holds the integrator (calibration's HOLD edges never count)
.csparam vsupply={vdd}
.include $ROOT/spice/tomeli_afe.sp
vdd   vdd 0 {vdd}
rsh   vdd inn 50
iload inn 0 1m
ibias vdd ibias 100n
rbias vdd ibias 1g
vhs   hsrc 0 pwl(0 0 20u 0 20.002u {vdd} 21u {vdd} 21.002u 0 22u 0 22.002u {vdd} 23u {vdd}
+ 23.002u 0 24u 0 24.002u {vdd} 25u {vdd} 25.002u 0 26u 0 26.002u {vdd} 27u {vdd} 27.002u 0
+ 28u 0 28.002u {vdd} 29u {vdd} 29.002u 0 30u 0 30.002u {vdd})
xih   hold hsrc vdd 0 sg13g2_inv_1
vhi   hi 0 {vdd}
xis   short hi vdd 0 sg13g2_inv_1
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
.save v(pulse) v(hold)
.control
tran 10n 40u 0 50n
.endc
.include $ROOT/benches/meas/hold.ctl
.end
