comp measurement, missing input: the slow-ramp comparator never fires, which must fail
* expect fail
* The circuit of comp_known.sp with rst2 held low: no static threshold can be read, so the
* run must stop with an error, not print a delay.
.csparam vsupply=1.2
.subckt known_afe2
vi vint 0 pulse(0.35 0.70 0 3u 10n 0 3.01u)
vr rst 0 pulse(0 1.2 2.7065u 1n 1n 60n 3.01u)
.ends
xdut known_afe2
vp pulse 0 pulse(0 1.2 2.7065u 1n 1n 60n 3.01u)
v2 vin2 0 pwl(0 0.55 20u 0.55 60u 0.75 100u 0.55)
vr2 rst2 0 0
.control
tran 2n 100u
.endc
.include ../../benches/meas/comp.ctl
.end
