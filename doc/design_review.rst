Tomeli: cases from the second review of the plan
================================================

Cases found by reading the plan (architecture and specification) a second time, that held for
the plan as written. Each names where it bites, the rule that answers it, and the run or test
that shows the answer. The first review's findings R1 to R12 and their coverage are in
``docs/review.md``.

Case 1: PULSE is not defined while HOLD is high
-----------------------------------------------

*Where:* tomeli_comp (RST = comparator OR HOLD; PULSE buffered to the SoC), the calibration
sequence (HOLD held for 2 cycles before each counting window), the logic bench.

*Case:* the plan says RST is the comparator's output OR HOLD, and that PULSE is buffered, but
not whether PULSE is taken before or after the OR. Taken after it, every HOLD edge would be a
PULSE edge: the calibration logic, which counts PULSE in its windows and toggles HOLD around
them, could count its own HOLD edges and keep a search bit it should drop.

*Rule:* PULSE is the comparator's own fired signal (the latch output of its minimum-width
stage), buffered before the OR with HOLD. While HOLD is high the integrator is held at VRST,
under VTH-, so the comparator is reset and PULSE stays low; HOLD edges never reach PULSE.
tomeli_cal (not built yet; its description is ``doc/tomeli_cal.md``) must also clear its pulse
counter after HOLD falls and before its window opens, and its bench must check that HOLD
toggling alone counts no pulse.

*Shown by:* the block bench ``benches/block/comp.sp`` (HOLD toggled with VIN low: it prints
``hold_pulses``, the PULSE edges counted, which must be 0) and the whole-circuit bench
``benches/hold.sp`` (row ``pulse_quiet_in_hold`` of ``signoff/tomeli.toml``, every corner).
The logic side stands in ``signoff/pending`` until tomeli_cal and its bench exist.
