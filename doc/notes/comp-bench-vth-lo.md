# comp bench: vth_lo read 0.550 V, the bottom of the slow ramp

Seen: the first comp run at tt printed vth_lo = 0.5498 V, 120 mV under vth_hi; the waveform
showed the slow-ramp comparator releasing near 0.64 V on the way down.

Cause: the measurement took the first fall of rst2 in the run. The slow-ramp comparator's
latch starts set at the initial operating point and clears within the first microsecond,
while the ramp still rests at 0.55 V: that fall, not the release, was read.

Fix: benches/meas/comp.ctl reads rst2's first rise after the ramp starts (20 us), vth_hi at
that instant, and vth_lo at the first fall after it. tests/cases/comp_known.sp now starts rst2
high with a fall at 1 us; the old measurement fails it (vth_lo 0.55 against 0.63).
