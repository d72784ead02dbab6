hold measurement, missing input: the run ends at 20 us, before both windows close; must fail
* expect fail
.csparam vsupply=1.2
vp pulse 0 0
.control
tran 2n 20u
.endc
.include ../../benches/meas/hold.ctl
.end
