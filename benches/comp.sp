comp: comparator delay on the real 1 mA ramp, and its static thresholds
* Instance 1: tomeli_afe at a 1 mA load through the 50 ohm shunt (the ramp is the corner's own
* Gm and C, R7), code 29, HOLD released at 20 us; PULSE into a kit inverter and 50 fF.
* Instance 2: a second tomeli_bias, tomeli_integ (RST held low: it only makes VREF) and
* tomeli_comp, whose VIN comes from a slow ramp (5 mV/us, 0.55 to 0.75 V and back, through
* 10 kohm) for the static thresholds at the same corner.
* Prints: vth_hi    VIN of instance 2 when its RST rises through VDD/2 (static VTH+)
*         vth_lo    VIN of instance 2 when its RST falls through VDD/2 on the way down (VTH-)
*         delay_ns  instance 1, fifth pulse: VINT crossing vth_hi to RST rising through VDD/2
.csparam vsupply={vdd}
.include $ROOT/spice/tomeli_afe.sp
vdd   vdd 0 {vdd}
* ---- instance 1: the whole front end at 1 mA ----
rsh   vdd inn 50
iload inn 0 pwl(0 0 1u 0 2u 1m)
ibias vdd ibias 100n
rbias vdd ibias 1g
vhs   hsrc 0 pwl(0 0 20u 0 20.002u {vdd})
xih   hold hsrc vdd 0 sg13g2_inv_1
vlo   lo 0 0
vhi   hi 0 {vdd}
xis   short hi vdd 0 sg13g2_inv_1
xd0   d0 lo vdd 0 sg13g2_inv_1
xd1   d1 hi vdd 0 sg13g2_inv_1
xd2   d2 lo vdd 0 sg13g2_inv_1
xd3   d3 lo vdd 0 sg13g2_inv_1
xd4   d4 lo vdd 0 sg13g2_inv_1
xd5   d5 hi vdd 0 sg13g2_inv_1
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
vramp ramp 0 pwl(0 0.55 20u 0.55 60u 0.75 100u 0.55)
rramp ramp vin2 10k
xk2   vdd 0 vin2 vref2 icmp2 lo rst2 pulse2 tomeli_comp
crst2 rst2 0 30f
xl2   pl2 pulse2 vdd 0 sg13g2_inv_1
cl2   pulse2 0 50f
.save v(pulse) v(xdut.rst) v(xdut.vint) v(vin2) v(rst2)
.control
tran 10n 100u 0 50n
.endc
.include $ROOT/benches/meas/comp.ctl
.end
