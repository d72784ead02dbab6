comp measurement, known answer: thresholds 0.66 / 0.63 V and a 50 ns delay
* expect vth_hi 0.66
* expect vth_lo 0.63
* expect delay_ns 50.0
* The slow ramp vin2 rises at 5 mV/us from 0.55 V (20 us) to 0.75 V (60 us) and falls back by
* 100 us; rst2 rises when vin2 is 0.66 V (42 us) and falls when it is 0.63 V on the way down
* (84 us); it starts high and falls at 1 us (a power-up edge before the ramp, to be skipped).
* VINT is a 3.01 us sawtooth from 0.35 to 0.70 V, crossing 0.66 V at 2.657 us into
* each period; RST crosses half swing 50 ns later (a swapped edge or sign reads -50 or the
* 60 ns width), PULSE with it.
.csparam vsupply=1.2
.subckt known_afe2
vi vint 0 pulse(0.35 0.70 0 3u 10n 0 3.01u)
vr rst 0 pulse(0 1.2 2.7065u 1n 1n 60n 3.01u)
.ends
xdut known_afe2
vp pulse 0 pulse(0 1.2 2.7065u 1n 1n 60n 3.01u)
v2 vin2 0 pwl(0 0.55 20u 0.55 60u 0.75 100u 0.55)
vr2 rst2 0 pwl(0 1.2 1u 1.2 1.001u 0 42u 0 42.001u 1.2 84u 1.2 84.001u 0)
.control
tran 2n 100u
.endc
.include ../../benches/meas/comp.ctl
.end
