comp_mm measurement, missing input: RST never fires, which must fail
* expect fail
* comp_mm_known.sp with RST held low.
.csparam vsupply=1.2
.subckt known_integ
vs vrst 0 0.37
.ends
xi known_integ
vi vin 0 pwl(0 0.53 2u 0.53 42u 0.73 78u 0.55)
vf vref 0 0.65
vr rst 0 0
.control
tran 10n 78u
.endc
.include ../../benches/meas/comp_mm.ctl
.end
