# model bench: the 1 mA transient on the extracted core

Seen: with the extracted core in place of the stand-in (a B-source with the core's current,
conductance and capacitance), the model's 1 mA transient (transient.ctl, tt sample 1, code 36,
5.4 us) took 46 s of CPU against 9.4 s for the whole stand-in deck, which also held the shifted
temperatures' threshold ramps. 2799 time points, 2074 accepted: 316 of them where HOLD falls at
0.1 us, about 750 at each of the two fires and resets, 10 per 0.2 us on the ramps (the 20 ns
ceiling). The cost is in the events, not in the ramps.

Cause: the header's trtol = 1 and chgtol = 1e-16 (doc/notes/sim-timestep.md) hold the step
small through each comparator event on every node of the extracted core.

Tried on copies of that deck (plain ngspice, the run's .spiceinit), figures vopen1 / vopen2 (mV),
delay, reset, period (ns):

| variant | time points | CPU (s) | vopen1 | vopen2 | delay | reset | period |
|---|---|---|---|---|---|---|---|
| as the header (tt) | 2799 | 42 | 1.1644 | 1.9656 | 35.401 | 71.844 | 3226.09 |
| trtol = 7 (tt) | 1666 | 30 | 1.1461 | 1.9519 | 35.345 | 71.851 | 3226.28 |
| chgtol = 1e-15 (tt) | 1976 | 36 | 1.1496 | 1.9548 | 35.345 | 71.840 | 3226.21 |
| reltol = 1e-3 (tt) | 1538 | 29 | 1.1385 | 1.9466 | 35.336 | 71.836 | 3226.53 |
| as the header (slow, nominal) | - | 51 | 8.6256 | 8.9154 | 39.127 | 70.813 | 4507.11 |
| trtol = 7 (slow, nominal) | - | 44 | 8.5937 | 8.8603 | 38.989 | 70.846 | 4507.36 |
| trtol = 7, reltol = 1e-3 (slow) | - | 31 | failed: a measure out of its interval, every figure void |

Not adopted: trtol = 7 in the transient deck alone stopped slow sample 14 with "Timestep too
small" at 5.21 us (`signoff sim signoff/tomeli.toml model --corner slow`, node inn), where the
header's trtol = 1 runs through (delay 41.76 ns, period 4378.67 ns). The deck keeps the header's
options. The shifted temperatures' threshold ramps moved to the levels deck, which holds no
core, and stop at 13 us (VTH+ is crossed near 10 us).

Open: the transient costs about 42 s at tt and 51 s at slow of each model run.
