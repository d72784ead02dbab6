comp_mm: comparator thresholds against VREF and the static VRST, for mismatch samples
.csparam vsupply={vdd}
vdd   vdd 0 {vdd}
vhi   hi 0 {vdd}
* bias tree from 100 nA behind 1 Gohm; IGM into the Gm's reference diode
ibias vdd ibias 100n
rbias vdd ibias 1g
xb    vdd 0 ibias igm ilvl icmp tomeli_bias
xg    igm igm 0 0 sg13_lv_nmos w=1u l=8u
* integrator with RST held low: VREF and the static VRST
xr    rsti hi vdd 0 sg13g2_inv_1
xi    vdd 0 vint rsti ilvl vref tomeli_integ
* slow ramp on VREF: -120 mV from 0 to 2 us, +80 mV at 42 us, -100 mV at 78 us (5 mV/us)
vramp rampd 0 pwl(0 -0.12 2u -0.12 42u 0.08 78u -0.1)
* vin is the ramp ahead of 10 kohm: the input node itself takes the hysteresis switch's kick
* (13 mV for under 1 ns at fast, through XM1H's gate-drain capacitance) just as RST rises
eramp vin rampd vref 0 1
rramp vin vinc 10k
* HOLD high until 0.5 us, as the logic's reset state
vhs   hsrc 0 pwl(0 0 0.5u 0 0.502u {vdd})
xih   hold hsrc vdd 0 sg13g2_inv_1
xk    vdd 0 vinc vref icmp hold rst pulse tomeli_comp
* RST: reset switch and boost gates with their wire; PULSE: kit inverter and 50 fF
crst  rst 0 60f
xl    pl pulse vdd 0 sg13g2_inv_1
cl    pulse 0 50f
.save v(vin) v(vref) v(rst) v(xi.vrst)
.control
tran 10n 78u 0 50n
.endc
.include $ROOT/benches/meas/comp_mm.ctl
.end
