startup measurement, missing input: no pulse after HOLD falls, which must fail
* expect fail
* HOLD falls at 1 ms as in startup_known.sp, but the only pulse comes at 0.3 ms, before it.
.csparam vsupply=1.2
vh hold 0 pwl(0 0 10u 1.2 1m 1.2 1.000002m 0)
vp pulse 0 pwl(0 0 0.3m 0 0.300001m 1.2 0.30006m 1.2 0.300061m 0)
.control
tran 10n 1.3m
.endc
.include ../../benches/meas/startup.ctl
.end
