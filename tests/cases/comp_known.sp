comp measurement, known answer: thresholds 0.66 / 0.63 V and a 50 ns delay
* expect vth_hi 0.66
* expect vth_lo 0.63
* expect hyst_mv 30.0
* expect delay_ns 50.0
* Slow ramp: VREF2 0.65 V; VIN2 rises at 5 mV/us from 0.56 V (1 us) to 0.695 V (28 us) and falls
* back to 0.585 V (50 us); RST2 starts high and falls at 0.5 us (a power-up edge, to be skipped),
* rises at VIN2 = 0.66 V (21 us) and falls at 0.63 V on the way down (41 us): VTH+ is VREF2 +10 mV.
* Front end: VREF 0.67 V, so VINT's own VTH+ is 0.68 V; VINT is a 3.01 us sawtooth from 0.35 to
* 0.70 V crossing 0.68 V 2.8286 us into each period; RST and PULSE cross half swing 50 ns later
* and stay high 60 ns. Reading VTH+ without the VREF term, or with its sign swapped, gives 221 ns;
* RST's falling edge in place of its rise, 110 ns.
.csparam vsupply=1.2
.subckt known_afe2
vi vint 0 pulse(0.35 0.70 0 3u 10n 0 3.01u)
vr rst 0 pulse(0 1.2 2.878071u 1n 1n 60n 3.01u)
vf vref 0 0.67
.ends
xdut known_afe2
vp pulse 0 pulse(0 1.2 2.878071u 1n 1n 60n 3.01u)
v2 vin2 0 pwl(0 0.56 1u 0.56 28u 0.695 50u 0.585)
vf2 vref2 0 0.65
vr2 rst2 0 pwl(0 1.2 0.5u 1.2 0.501u 0 21u 0 21.001u 1.2 41u 1.2 41.001u 0)
.control
tran 2n 50u
.endc
.include ../../benches/meas/comp.ctl
.end
