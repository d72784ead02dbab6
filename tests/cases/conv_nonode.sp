conv measurement, garbled input: the twin integrator has no node vrst, which must fail
* expect fail
* The known-answer circuit of conv_known.sp with the level node renamed: the static VRST
* cannot be read, so the run must stop with an error.
.csparam iload_a=1e-4
.csparam vsupply=1.2
.csparam npul=10
.subckt known_integ
vl vlevel 0 0.35
.ends
.subckt known_afe
vr rst 0 pulse(0 1.2 10u 1n 1n 80n 30u)
vi vint 0 pulse(0.65 0.3512 10u 40n 29.9u 45n 30u)
.ends
xdut known_afe
xtwin known_integ
vp pulse 0 pulse(0 1.2 10u 1n 1n 100n 30u)
ia 0 a pulse(2u 12u 10u 1n 1n 299n 30u)
vam a 0 0
ib 0 b 0.1u
vab b 0 0
.control

tran 1n 300u
.endc
.include ../../benches/meas/conv.ctl
.end
