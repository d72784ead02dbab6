calrec: one power-up calibration, front end on transistors, logic RTL through d_cosim
.csparam vsupply={vdd}
.csparam vos_v={vos}
.csparam trst={trst}
.csparam ttest={ttest}
.csparam itest={itest}
.csparam tstop={tstop}
.param trst=50u ttest=14.8m itest=4n tstop=15.6m
* stages: gm fixture (gmfix), trim fixture (trim), then the transient (trim = 0)
.param gmfix=1 trim=1 ioff=0 c0=0 c1=0 c2=0 c3=0 c4=0 c5=0
.include $ROOT/spice/tomeli_afe.sp

.if (trim == 1)
.include $ROOT/benches/trim.inc
* planted offset on the fixture's output as well
itoff 0 tout {ioff}
.endif

.if (gmfix == 1)
* ---- planted offset: core in metering mode at code 32, GP - GN = vos, OUT at mid-ramp ----
igf   0 gigm 50n
rgf   gigm 0 1g
vgn   tdd ginn 0
xgsh  gshort tdd tdd 0 sg13g2_inv_1
xgd0  gd0 tdd tdd 0 sg13g2_inv_1
xgd1  gd1 tdd tdd 0 sg13g2_inv_1
xgd2  gd2 tdd tdd 0 sg13g2_inv_1
xgd3  gd3 tdd tdd 0 sg13g2_inv_1
xgd4  gd4 tdd tdd 0 sg13g2_inv_1
xgd5  gd5 0 tdd 0 sg13g2_inv_1
xgc   tdd 0 tdd ginn gshort gd0 gd1 gd2 gd3 gd4 gd5 gout gigm tomeli_core
vgo   gout tm 0
.save i(vgo)
.endif

.if (trim == 0)
* ---- supply and bias: ramp in 10 us, IBIAS behind 1 Gohm; zero load ----
vdd   vdd 0 pwl(0 0 10u {vdd})
rsh   vdd inn 50
ibias vdd ibias pwl(0 0 10u 100n)
rbias vdd ibias 1g
xdut  vdd 0 vdd inn ibias short hold d0 d1 d2 d3 d4 d5 pulse tomeli_afe
* the SoC's counter input
xload pl pulse vdd 0 sg13g2_inv_1
cload pulse 0 50f
* planted offset: the core's output current Gm x vos at this corner, into VINT
ipl   0 xdut.vint pwl(0 0 10u {ioff})
* known step after DONE: the integrator's capacitance for the residual
itst  0 xdut.vint pwl(0 0 {ttest} 0 {ttest+2u} {itest})
*
* ---- clock 32.768 kHz and RST_N (released at trst), 2 ns edges ----
vclk  clka 0 pulse(0 {vdd} 10u 2n 2n 15.2569u 30.5176u)
vrst  rsta 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
aadc  [clka rsta pulse] [clk rstn pulsed] adcb
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2}
*
* ---- tomeli_cal (rtl/tomeli_cal.sv) in Icarus ----
acal  [clk rstn pulsed] [sh ho dd5 dd4 dd3 dd2 dd1 dd0 dn er po] calm
.model calm d_cosim simulation="ivlng" sim_args=["cal.vvp"]
*
* ---- outputs: bridges to VDD-level sources, then kit inverters into the afe ----
* the bridge inverts, so each kit inverter restores the logic's level
adacn [sh ho dd5 dd4 dd3 dd2 dd1 dd0] [shn hon dn5 dn4 dn3 dn2 dn1 dn0] dacn
.model dacn dac_bridge out_low=1 out_high=0 out_undef=0.5 t_rise=2n t_fall=2n
bsh   shs 0 v = v(vdd)*v(shn)
bho   hos 0 v = v(vdd)*v(hon)
bd5   d5s 0 v = v(vdd)*v(dn5)
bd4   d4s 0 v = v(vdd)*v(dn4)
bd3   d3s 0 v = v(vdd)*v(dn3)
bd2   d2s 0 v = v(vdd)*v(dn2)
bd1   d1s 0 v = v(vdd)*v(dn1)
bd0   d0s 0 v = v(vdd)*v(dn0)
xis   short shs vdd 0 sg13g2_inv_1
xih   hold hos vdd 0 sg13g2_inv_1
xd5   d5 d5s vdd 0 sg13g2_inv_1
xd4   d4 d4s vdd 0 sg13g2_inv_1
xd3   d3 d3s vdd 0 sg13g2_inv_1
xd2   d2 d2s vdd 0 sg13g2_inv_1
xd1   d1 d1s vdd 0 sg13g2_inv_1
xd0   d0 d0s vdd 0 sg13g2_inv_1
* DONE, ERR and the macro's PULSE pin observed only
adaco [dn er po] [donen errn pinn] daco
.model daco dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=2n t_fall=2n
bdn   done 0 v = v(vdd)*v(donen)
ber   err 0 v = v(vdd)*v(errn)
bpin  pin 0 v = v(vdd)*v(pinn)
.save v(vdd) v(pulse) v(pin) v(hold) v(short) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(done) v(err)
.save v(xdut.vint) v(xdut.vref) v(xdut.igm) v(xdut.xc.xdac_vbn) v(xdut.xc.xdac_vp2)
.endif

* stage 1: the logic compiled into the run folder; the planted offset from the gm fixture
.control
shell iverilog -g2012 -o cal.vvp $ROOT/benches/record/tomeli_cal_cosim.sv $ROOT/rtl/tomeli_cal.sv
let vos = vos_v
if abs(vos) < 1e-4
  echo "Error: calrec: vos of $&vos V, give the planted offset with --at vos="
  quit 1
end
dc vgn 0 $&vos $&vos
let iout = i(vgo)
let ioff = iout[1] - iout[0]
let ioff_na = ioff*1e9
let gm_us = ioff/vos*1e6
let vos_mv = vos*1e3
echo "vos_mv = $&vos_mv"
echo "gm_us = $&gm_us"
echo "ioff_na = $&ioff_na"
alterparam ioff = $&ioff
alterparam gmfix = 0
reset
.endc

* stage 2: the calibration's search on the trim fixture, planted offset included
.include $ROOT/benches/meas/trim.ctl

* stage 3: the recorded power-up
.control
* 100 ns largest step: at 200 ns the step ran past the comparator's trip on a ramp that creeps
* up to VTH+ (doc/notes/calrec-slow-trip.md)
let tmax = 100n
tran 100n $&tstop 0 $&tmax
* kept in the run folder, so the measurement can be rerun on it
write calrec.raw
let vint = v(xdut.vint)
let vref = v(xdut.vref)
let s_igm = v(xdut.igm)
let s_vbn = v(xdut.xc.xdac_vbn)
let s_vp2 = v(xdut.xc.xdac_vp2)
.endc
.include $ROOT/benches/record/calrec.ctl
.end
