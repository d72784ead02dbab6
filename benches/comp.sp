comp: comparator delay on the real 1 mA ramp, and its static thresholds
.csparam vsupply={vdd}
.include $ROOT/spice/tomeli_afe.sp
vdd   vdd 0 {vdd}
* ---- instance 1: front end at 1 mA ----
rsh   vdd inn 50
iload inn 0 pwl(0 0 0.2u 0 1.2u 1m)
ibias vdd ibias 100n
rbias vdd ibias 1g
* HOLD low from 1.5 us to 14 us: two pulses
vhs   hsrc 0 pwl(0 0 1.5u 0 1.502u {vdd} 14u {vdd} 14.002u 0)
xih   hold hsrc vdd 0 sg13g2_inv_1
vlo   lo 0 0
vhi   hi 0 {vdd}
xis   short hi vdd 0 sg13g2_inv_1
* DAC code c5..c0 from the search (benches/meas/trim.ctl)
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
* ---- instance 2: static thresholds ----
ibias2 vdd ibias2 100n
rbias2 vdd ibias2 1g
xb2   vdd 0 ibias2 igm2 ilvl2 icmp2 tomeli_bias
xg2   igm2 igm2 0 0 sg13_lv_nmos w=1u l=8u
xr2   rst2i hi vdd 0 sg13g2_inv_1
xi2   vdd 0 vint2 rst2i ilvl2 vref2 tomeli_integ
* VIN = VREF -90 mV, up to +50 mV, down to -80 mV at 5 mV/us
vramp rampd 0 pwl(0 -0.09 1u -0.09 29u 0.05 55u -0.08)
* vin2 is the ramp ahead of 10 kohm: the input node itself takes the hysteresis switch's kick
* (13 mV for under 1 ns at fast, through XM1H's gate-drain capacitance) just as RST2 rises
eramp vin2 rampd vref2 0 1
rramp vin2 vin2c 10k
* HOLD high until 0.5 us, as the logic's reset state
vhs2  hsrc2 0 pwl(0 0 0.5u 0 0.502u {vdd})
xih2  hold2 hsrc2 vdd 0 sg13g2_inv_1
xk2   vdd 0 vin2c vref2 icmp2 hold2 rst2 pulse2 tomeli_comp
crst2 rst2 0 30f
xl2   pl2 pulse2 vdd 0 sg13g2_inv_1
cl2   pulse2 0 50f
.if (trim == 1)
.include $ROOT/benches/trim.inc
.endif
.include $ROOT/benches/meas/trim.ctl
.save v(pulse) v(xdut.rst) v(xdut.vint) v(xdut.vref) v(vin2) v(rst2) v(vref2)
.control
tran 10n 55u 0 50n
.endc
.include $ROOT/benches/meas/comp.ctl
.end
