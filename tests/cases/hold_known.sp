hold measurement, known answer: 2 edges while HOLD toggles, 3 after the release
* expect hold_pulses 2
* expect run_pulses 3
* PULSE rises at 5 and 25 us (inside the HOLD window, which ends at 30.5 us) and at 33, 36
* and 39 us; counting falls as well, or swapping the windows, reads otherwise.
.csparam vsupply=1.2
vp pulse 0 pwl(0 0 5u 0 5.001u 1.2 5.1u 1.2 5.101u 0 25u 0 25.001u 1.2 25.1u 1.2 25.101u 0
+ 33u 0 33.001u 1.2 33.1u 1.2 33.101u 0 36u 0 36.001u 1.2 36.1u 1.2 36.101u 0
+ 39u 0 39.001u 1.2 39.1u 1.2 39.101u 0)
.control
tran 2n 40u
.endc
.include ../../benches/meas/hold.ctl
.end
