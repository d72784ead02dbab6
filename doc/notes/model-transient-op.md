# model bench: operating points from ngspice's transient fallback

Seen: `signoff sim signoff/tomeli.toml model --corner slow -j 5` (extracted core, the DAC with
eight-series units and NB's level shift) missed residual at one sample: 0.035 nA at sample 28
(code 32), where the DAC's bit currents added up to 2.47 nA; the same sample's zero-input drift
read 2.36 nA and its Gm 6.0 uS (the others: under 0.5 nA and 3.9 to 4.2 uS). The nominal run
read the DAC's code 1 as 3.92 nA against 31.90 nA (dac_sup_err_na -25.9 nA).

Cause: in exactly these decks (dac at nominal and sample 28, dynamics at sample 28) an op failed
every homotopy (dynamic gmin stepping, true gmin stepping, source stepping) and ngspice took its
fourth way, "Transient op": a 10 us pseudo-transient with the sources at their transient values
at t = 0 (HOLD high, the bench switch closed). The state it keeps is not a dc solution: in the
nominal code-1 point the bias tree had not settled (IGM 0.074 V against 0.270 V) and the DAC
gave 0.01 nA at reltol 1e-6. The bench read its figures all the same. The decks run `option
noopiter`, as dac_mm does, and each op starts from nothing (doc/notes/bench-run-time.md).

Tried on copies of the two failing decks (plain ngspice, the run's .spiceinit):

| variant | nominal dac: code 1 (nA) | sample 28 dynamics: zero-input current at 0 / 10 C (nA) | ccore_pf | transient ops |
|---|---|---|---|---|
| as run (noopiter, reltol 1e-4) | 3.917 | 0.040 / 2.405 | 0.15396 | 1 / 2 |
| direct Newton first (no noopiter) | 31.896 | 2.4703 / 2.4047 | 0.07958 | 0 / 2 |
| noopiter, itl1 = 500 | - | 0.040 / 2.405 | 0.15396 | - / 2 |
| noopiter, reltol 1e-4 tightened to 1e-6 | 0.010 | - | - | 1 / - |
| noopiter, reltol 1e-3 | - | 2.4702 / 2.4043 | 0.15396 | - / 0 |

With reltol 1e-3 every op of the dynamics deck converged by dynamic gmin stepping, and its
figures agree with the converged ones of the other variants within 0.0001 nA.

Fix (model/records.py, model/bench.py): a log that holds ngspice's "Transient op started" is no
record (records.figures raises; test in tests/model). The bench then runs that deck once more with
`option reltol=1e-3` for all of its analyses, keeps the first log as NAME.first.log and counts
the decks it ran again in the figure op_relaxed; a second fallback fails the run. Run after it
(`signoff sim signoff/tomeli.toml model --corner slow -j 4`): op_relaxed 1 at nominal (dac) and
2 at sample 28 (dac, dynamics), 0 elsewhere; residual 1.52 to 2.59 nA over 30 samples (sample 28:
2.465 nA, the bits' sum 2.465 nA), dac_sup_err_na 0.27 to 0.33 nA, drift -0.30 to +0.49 nA,
nominal code 29 as before.

Searched after the sign-off run (`signoff run signoff/tomeli.toml -j 6`, every run folder's logs
for the note): the model's sample 28 at slow ran its dac and dynamics decks again (op_relaxed 2,
0 elsewhere); agree at slow ran its dac deck again; comp_mm's run at tt, sample 1 started its
transient from the fallback (signoff/pending comp-mm-optran); no log of gm, conv, comp, hold,
startup, core_mm, dac_mm or bias_mm holds it. The calibration record's static search at +5 mV
read its ops from it (doc/calibration_record.md; signoff/pending trim-optran).

Open: why every homotopy fails at reltol 1e-4 on this DAC at slow, 0 C (see also
doc/notes/dac-startup.md).

Later: the model no longer prints dac_sup_err_na (the DAC's superposition check against its bits'
sum) nor residual_sum_na; the search now reads each code's own current along the ramp (doc/model.md),
so the figures above are of the bench as it was then.
