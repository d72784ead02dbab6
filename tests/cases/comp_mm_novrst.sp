comp_mm measurement, missing node: no static VRST, which must fail
* expect fail
* comp_mm_known.sp without the integrator's vrst node.
.csparam vsupply=1.2
vi vin 0 pwl(0 0.53 2u 0.53 42u 0.73 78u 0.55)
vf vref 0 0.65
vr rst 0 pwl(0 1.2 1u 1.2 1.001u 0 28u 0 28.001u 1.2 62u 1.2 62.001u 0)
.control
tran 10n 78u
.endc
.include ../../benches/meas/comp_mm.ctl
.end
