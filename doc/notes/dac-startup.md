# dac: start-up from a supply ramp, and the second DC solution

Runs: block bench benches/block/dac_startup.sp (doc/benches.md), schematic, plain ngspice-45, the
netlist spice/tomeli_dac.sp of 08:14 (eight-series units, NB under a cascode with the level shift),
`benches/block/run.sh dac_startup` (tt, 1.2 V, 27 C), `... dac_startup ss 1.08 0`,
`... dac_startup ff 1.32 70`, `... dac_startup ff 1.08 0`; about 6.5 minutes a run. Band: 1 % of
code 0's current at its operating point (0.35 nA at tt, 0.33 nA at ff 0 C).

Seen:

Ramps from 0 (VDD and IGM together, uic), settled current less the default operating point, in nA;
settling from the ramp's end into the band, in us:

| corner | code 1: di 1 ms / 10 us | code 32 | code 63 | tset, 1 ms ramp | tset, 10 us ramp |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | -0.004 / -0.005 | -0.0003 / -0.0003 | -0.002 / -0.001 | 1 to 420 | 398 to 841 |
| ss, 1.08 V, 0 C | -0.003 / -0.003 | +0.0001 / +0.0002 | +0.0004 / +0.001 | 54 to 483 | 478 to 910 |
| ff, 1.32 V, 70 C | -0.0005 / -0.0007 | +0.0001 / 0.0000 | +0.001 / +0.001 | 1 to 396 | 285 to 741 |
| ff, 1.08 V, 0 C | -0.001 / -0.001 | +0.0002 / +0.0004 | -0.002 / -0.002 | 1 to 359 | 372 to 769 |

Every ramp ends in the intended state, within 0.005 nA (0.013 % of code 0). Each default
operating point converged by dynamic gmin stepping. The VDD current
after the ramp (DAC and the six code inverters) is 0.057 to 0.063 uA at ss and ff 0 C and at tt,
and 0.071 to 0.081 uA at ff 70 C.

Start from the operating point that source stepping finds (noopiter, gminsteps=0), full supply,
2 ms; current less the default operating point, at t = 0 and at the end, in nA:

| corner | code 1 | code 32 | code 63 |
|---|---|---|---|
| tt | 0.000 -> -0.696 | +0.073 -> +0.074 | +0.850 -> +0.853 |
| ss, 0 C | -33.20 -> -1.033 | +0.065 -> +0.065 | +1.161 -> +1.165 |
| ff, 70 C | 0.000 -> -0.275 | +0.088 -> +0.088 | +0.475 -> +0.475 |
| ff, 0 C | 0.000 -> -0.584 | +0.066 -> +0.067 | +0.742 -> +0.743 |

At code 63 source stepping lands 0.47 to 1.16 nA (1.4 to 3.3 % of code 0) from the default
operating point, and the transient keeps that current for 2 ms. At ss, code 1, source stepping failed
and ngspice's transient op gave a start near zero current (0.5 nA). The transient rises from there to
within 1.03 nA of the operating point in 2 ms. At code 1
it otherwise starts on the operating point and drifts 0.27 to 0.70 nA below it in 2 ms at constant
supply.

Scratch runs (build/dacstart, not kept; tt unless named), which find where these figures come from:
- On the netlist before 08:14 (six-series units), 64 codes x 5 homotopies (default, source stepping,
  3, 5 and 8 static gmin steps) at the four corners, dac_mm conditions (OUT 0.52 V, 1 Gohm, reltol
  1e-3) agree within 0.01 nA. The row's 18.7 nA at code 1 did not come back.
- On the netlist of 08:14, code 63 alone: -34.87 nA (default, reltol 1e-3), -34.87 (reltol 1e-5, after
  every homotopy failed and the transient op ran), -34.02 (source stepping), and -15.8, -16.8 and
  -20.0 nA at reltol 1e-7 from three homotopies. VBN sits 19.5 mV lower in the -16 nA point.
- On the netlist before 08:14, code 1: transients that start from the operating point at full supply
  and then step the sources to 0 at t = 0+ end 0.50 nA below the operating point with a 10 us
  largest step and 1.24 nA below it with 1 us. The 10 us case stays there for 1 s and after a
  +10 % IGM step. Given as .ic, the same node voltages return to the operating point within 2 ms,
  and an op with all of them as nodesets converges to the operating point.

Cause: not a circuit state. With no NQS in the models (rfmode=0), a circuit's state is its node
voltages. The same node voltages give different futures, and the points found depend on the
homotopy, the tolerance and the time step. The three reltol 1e-7 points do not agree, and neither
do they agree with the reltol 1e-3 one. So ngspice accepts points that are not solutions of this
DAC's equations, in its operating points and in its transient, by up to half the current at code 63.
Both the row's second DC solution and the drifts above are of this kind. What makes the equations
so poorly conditioned is not established. Candidates: nodes between two off devices (the off bits'
cascode sources, whose level is set by fA currents), and the long stacks in deep weak inversion,
whose lower devices drop only a few mV. A stuck power-up state is therefore neither shown nor
ruled out by a transient alone.

Fix (benches, not the circuit):
- A transient from power-off starts with uic. Without it ngspice computes the transient's first
  point from each source's dc value ("dc value used for op instead of transient time=0 value"),
  which is the powered state, and then steps the sources to 0 at t = 0+.
- Any homotopy other than ngspice's default (dynamic gmin stepping, reltol 1e-3 to 1e-5) must be
  checked against it, as doc/notes/bench-run-time.md says.
- Open: a check on the DC solution that does not depend on ngspice's own convergence test (the
  current mismatch at VBN computed from the device currents), then the same runs again.
