conv measurement, known answer: a 30 us pulse train at iload 100 uA
* expect q_nc 3.0
* expect f_hz 33333.33
* expect isupply_ua 2.2
* expect reset_ns 81.0
* expect vopen_mv 1.2
* expect vrst_v 0.35
* expect pulses 10
* PULSE rises at 10, 40, ..., 280 us (10 pulses); RST is 81 ns wide at half swing;
* VINT falls from 0.65 to 0.3512 V in 40 ns after RST rises and ramps back over the period,
* so VINT when RST falls is 0.3512 V and 1.2 mV above the static VRST of 0.35 V (VINT when
* RST rises would be 0.65 V: a swapped edge reads 300 mV). Supply: 2 uA with 10 uA more for
* 300 ns of each period (2.1 uA over whole periods) plus 0.1 uA at the bias input.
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

tran 1n 300u
.endc
.include ../../benches/meas/conv.ctl
.end
