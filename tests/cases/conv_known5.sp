conv measurement, known answer with five pulses (npul 5): a 300 us pulse train at iload 10 uA
* expect q_nc 3.0
* expect f_hz 3333.333
* expect isupply_ua 2.11
* expect reset_ns 81.0
* expect vopen_mv 1.2
* expect vrst_v 0.35
* expect pulses 5
* PULSE rises at 10, 310, ..., 1210 us (5 pulses); RST is 81 ns wide at half swing; VINT as
* in conv_known.sp on a 300 us period. Supply: 2 uA with 10 uA more for 300 ns of each period
* (2.01 uA over whole periods) plus 0.1 uA at the bias input. Measured from the 1st rise,
* as the 2nd rise would give the same period but a reset read two periods later.
.csparam iload_a=1e-5
.csparam vsupply=1.2
.csparam npul=5
.subckt known_integ
vl vrst 0 0.35
.ends
.subckt known_afe
vr rst 0 pulse(0 1.2 10u 1n 1n 80n 300u)
vi vint 0 pulse(0.65 0.3512 10u 40n 299.9u 45n 300u)
.ends
xdut known_afe
xtwin known_integ
vp pulse 0 pulse(0 1.2 10u 1n 1n 100n 300u)
ia 0 a pulse(2u 12u 10u 1n 1n 299n 300u)
vam a 0 0
ib 0 b 0.1u
vab b 0 0
.control

tran 1n 1250u 0 1u
.endc
.include ../../benches/meas/conv.ctl
.end
