startup measurement, known answer: first pulse 31.2 us after HOLD falls
* expect first_pulse_us 31.2
* HOLD is high from the start and falls at 1 ms (2 ns edge); a PULSE glitch at 0.3 ms, while
* HOLD is high, must not count; the first pulse after HOLD rises at 1.0312 ms.
.csparam vsupply=1.2
vh hold 0 pwl(0 0 10u 1.2 1m 1.2 1.000002m 0)
vp pulse 0 pwl(0 0 0.3m 0 0.300001m 1.2 0.30006m 1.2 0.300061m 0 1.0312m 0 1.031201m 1.2 1.03126m 1.2 1.031261m 0)
.control
tran 10n 1.3m
.endc
.include ../../benches/meas/startup.ctl
.end
