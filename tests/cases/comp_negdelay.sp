comp measurement, RST before VINT reaches VTH+: negative delay, which must fail
* expect fail
* comp_known.sp with RST and PULSE rising 50 ns before VINT crosses 0.68 V.
.csparam vsupply=1.2
.subckt known_afe2
vi vint 0 pulse(0.35 0.70 0 3u 10n 0 3.01u)
vr rst 0 pulse(0 1.2 2.778071u 1n 1n 60n 3.01u)
vf vref 0 0.67
.ends
xdut known_afe2
vp pulse 0 pulse(0 1.2 2.778071u 1n 1n 60n 3.01u)
v2 vin2 0 pwl(0 0.56 1u 0.56 28u 0.695 50u 0.585)
vf2 vref2 0 0.65
vr2 rst2 0 pwl(0 1.2 0.5u 1.2 0.501u 0 21u 0 21.001u 1.2 41u 1.2 41.001u 0)
.control
tran 2n 50u
.endc
.include ../../benches/meas/comp.ctl
.end
