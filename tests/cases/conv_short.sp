conv measurement, missing input: only 6 pulses in the run (needs 10), which must fail
* expect fail
* The known-answer circuit of conv_known.sp run for 170 us only: pulses 7 to 10 are missing,
* so the period cannot be measured and the run must stop with an error, not print a figure.
.csparam iload_a=1e-4
.csparam vsupply=1.2
.csparam npul=10
.subckt known_integ
vl vrst 0 0.35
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

tran 1n 170u
.endc
.include ../../benches/meas/conv.ctl
.end
