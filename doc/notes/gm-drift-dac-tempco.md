# Residual drift at fast follows the offset: DAC step and Gm apart by 5 %/10 C

Seen: with the thick-oxide NMOS cascodes of doc/attempts/rel_error-1.md and -2.md (not adopted:
outside the specification's sg13_lv devices; the mechanism below does not depend on them) the
model's drift_na at fast (ff, 1.32 V, 70 C to 60 C, 30 samples) still spans about 1.3 to 1.7 nA,
and it follows the calibrated code: a line through the samples gives drift = -0.27 + 0.072 (code -
32) nA (schematic, correlation 0.87) and -0.19 + 0.084 (code - 32) nA (extracted, 0.92), about 6 to
7 % of the offset that the DAC cancels. The sample at code 43 drifts +0.78 nA and misses rel_error
(15.4 %).

Cause: after calibration the DAC cancels the core's offset at 70 C; 10 C later each has moved by
its own temperature coefficient. Block sweep (core, code 32 and codes 24 and 40, ff, 1.32 V, 70 C
and 60 C, plain ngspice on a scratch deck): the DAC step is 1.2125 nA at 70 C and 1.1765 nA at 60
C, +3.1 %/10 C. The core's offset at code 32 over 30 samples (core_mm, fast, schematic) moves by
-2.1 %/10 C of itself (a line through drift_na against ioff_na), the Gm's own direction
(strong-inversion pair, mobility). The two add: (3.1 + 2.1) % of an offset of 10 nA is 0.5 nA. The
NMOS output stage's share is the line's constant part (-0.2 to -0.3 nA) and its scatter (0.15 to
0.17 nA, one sigma).

Fix, not built (outside the Gm): a DAC step that follows the Gm over temperature at fast, as R5
means it to (the step's reference is IGM, but its ratio moves by +3 %/10 C at 70 C), or a smaller
offset spread (the drift scales with it). With the step's coefficient at the Gm's, the drift at
fast would be about -0.27 +- 0.4 nA (3 sigma of the scatter), and XCN1's width can then centre it.
