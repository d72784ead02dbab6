# Bench run time: where it goes, what changed

Seen: CI runs every bench at tt, slow and fast and each mismatch row at 30 samples a corner. Run
times quoted for it came from a loaded machine (several benches at 8 workers each). A single run
with ngspice on its own is much shorter. Those times, at tt, sample 1, schematic:
core_mm 9.1 s, comp_mm 5.5 s, dac_mm 72 s. The trim search alone (benches/meas/trim.ctl in the
comp deck) takes 31 s. dac_mm and the searches take the time; comp_mm needs no change. Its 50 ns
step on a 5 mV/us ramp resolves a threshold to 0.25 mV.

Cause: every `op` of a circuit holding the trim DAC (about 400 long devices in series stacks)
fails direct Newton (100 iterations). It then takes dynamic gmin stepping, about 650 iterations
of 2 ms each, nearly all of it model evaluation. core_mm made five such ops, dac_mm 64, and the
search nine analyses on the whole deck and the fixture.

Tried and dropped:
- dac_mm as one dc sweep of a code source through B-source bit decoders, so that each code's
  Newton starts from the code before. It still fails at every bit flip, even with steps of 1/64 code
  and itl2 = 500, and falls back to gmin stepping: no faster.
- Static gmin stepping (gminsteps = 3 to 8) and source stepping (gminsteps = 0) reach a second
  operating point of the DAC. At code 1 this gives 18.7 nA against 37.7 nA, then 19.1 nA, and
  the codes no longer fall monotonically. Only dynamic gmin stepping from a fresh start reaches
  the intended state. Any other homotopy used here must be checked against it.
- noopiter in the trim search: 31 s down to 22 s on the DAC netlist of 23:30, but 36 s up to 59 s on
  the netlist of 00:00. It is not robust, so it was dropped.
- startup with a 1 us largest step in place of 200 ns. At tt it ran in 76 s against 218 s (three
  runs side by side), with first_pulse_us 31.499 in both. At slow and fast it stopped with
  "timestep too small" at the first pulse (1.068 and 1.055 ms), so 200 ns stays. That is the
  comparator event of doc/notes/sim-timestep.md, which says 1 us for startup; that holds at tt only.
- hold (50 ns) and conv (a 150th of the period) keep their steps. The search takes about half of
  hold's run, and conv's reset_ns of about 75 ns needs its step.

Fix:
- benches/meas/core_mm.ctl: one op (code 33, which also gives the run's temperature), then two
  two-point dc runs: the 50 uA load step with SHORT low, and the 10 C step at code 32. The second
  point of each starts from the first and converges without gmin stepping. Three gmin-stepping
  solves instead of five. The figures, their definitions and tests/cases/core_mm_* are
  unchanged.
- benches/dac_mm.sp: `option noopiter`, which goes straight to the gmin stepping that every code
  needs anyway.
- benches/meas/trim.ctl: the threshold comes from the first trial's op, because the fixture's levels do not
  depend on the code. That is eight analyses instead of nine. A missing fixture now stops the
  run with the threshold error.

Runs (schematic; before and after on the same netlist; `signoff sim signoff/tomeli.toml BENCH
--corner C` with the -j and --samples given; direct runs are ngspice on the deck signoff wrote):

| bench | run | before | after | figures |
|---|---|---|---|---|
| core_mm | one run, ngspice alone, tt sample 1 | 9.1 s | 6.3 s | max diff 0.003 LSB, 0.001 nA |
| core_mm | 30 samples, -j 3, slow | 82 s | 69 s | max diff 0.003 LSB, 0.0007 nA |
| core_mm | 30 samples, -j 3, tt | (not run) | 67 s | against the first 30-sample run at tt: max diff 0.003 LSB |
| dac_mm | one run, ngspice alone, tt sample 1 (netlist of 23:30) | 72 s | 59 s | max diff 0.0003 nA |
| dac_mm | tt sample 1, two runs side by side (netlist of 00:00) | 100 s | 80 s | max diff 0.0005 nA, 3 samples at tt and fast |
| trim search | comp deck, tt, two runs side by side, loaded | 52.7 s | 50.1 s | code, thr_na, ires_na (1.60377 nA) the same |
| trim search | comp deck, slow and fast | - | - | code 29 and 28, thr_na the same; ires_na within 0.0004 nA (run with the noopiter variant) |
| comp | tt, whole bench, loaded | 161 s | - | transient figures (vth_hi, vth_lo, hyst_mv, delay_ns) the same to the last digit |
| core_mm | 2 samples, fast (70 C: the step goes to 60 C) | (not run) | - | runs; 3 gmin solves a run |

The figures agree far inside each row's scatter: the largest difference is 2% of a figure's
sigma over the samples (gm_us, 0.001 uS), most are under 0.5%. Each dc point still converges to reltol = 1e-4, and only the
starting point differs.

Not met: dac_mm remains about 60 s a run (90 runs: about 90 CPU-minutes, 11 minutes on 8 cores),
against 10 s. Getting there needs one of the following. A DAC that direct Newton converges on.
Fewer codes, which changes what dnl_worst_lsb measures. A seeded solve per code, which ngspice
cannot do from a .control section (each op starts from nothing).
