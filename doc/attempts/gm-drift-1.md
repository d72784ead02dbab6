# gm-drift, attempt 1: XCN1's width centres the stage's own drift at fast

Tried: XCN1 (the NMOS mirror's input-side cascode, in triode) 24u/4u -> 17u/4u, drawn as two
8.5 um halves (layout/gm.py). Scratch dc sweep of the core at code 32, inputs shorted, ff, 1.32 V,
60 and 70 C, schematic: the drift at OUT 0.45 V went from -0.293 nA (24u) to -0.173 (20u), +0.067
(16u); the zero-input current at fast from +1.42 to +0.90 / 0.00 nA; at tt and slow the offset
moves by -0.45 / -0.27 nA at 0.5 V (17u).
Run: `signoff sim signoff/tomeli.toml model --corner fast --samples 30 -j 3` (extracted core,
with the VCP bias of doc/notes/ramp-top-slow.md and dV x 0.85): drift_na -0.27 .. +0.77 nA
(before the change: -0.71 .. +0.24), rel_error 3.70 .. 10.45 %, residual 1.13 .. 2.63 nA.
Why it falls short: it moves the whole spread, it does not narrow it; the slope against the
code (F12, about 0.05 nA a code) stays, and 17u overshoots (the worst sample is now the high
code 42). About 20u would centre it (-0.5 .. +0.5 nA expected), still twice the 0.25 nA aim.
