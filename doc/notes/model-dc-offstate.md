# Model bench: one dc point of the Gm curve in the bias's off state

Seen: a schematic run of the model bench at slow with 30 samples (thick-oxide cascode trial,
doc/attempts/rel_error-2.md) stopped at sample 25 with a Python ZeroDivisionError, so the
sample gave no value. One point (200 uA) of the Gm-curve dc sweep in benches/model/dynamics.ctl
had settled with IGM at 0.027 V: the bias tree's all-off state, a second dc solution that the
sweep's continuation fell into without an ngspice error. At tt, sample 2, 37 C, a point inside
the comparator's hysteresis also read 41 nA where its neighbours read 2 nA.

Cause: the front end has more than one dc solution (the bias tree off; the comparator's latch
half set, doc/notes/model-latch-dc.md); a dc sweep starts each point from the one before and can
cross to another solution.

Fix: model/bench.py fails the run with a reason, not a traceback, when the Gm curve does not rise
at every step or the output conductance's chord is more than five times the small-signal value;
the chord's upper point sits 10 mV under VTH-, outside the hysteresis. The off-state point itself
is not prevented: such a sample is reported as not measured, and the sign-off row then fails.
None appeared in the two sign-off runs on the committed design (91 runs each).
