# dac_dnl, attempt 2: units of six series W=0.75u L=10u (45 um2)

Rows dac_dnl and dac_dnl_worst as in attempt 1 (doc/attempts/dac_dnl-1.md), 30 fixed-seed
samples at tt, slow and fast, schematic.

Circuit: units widened to W=0.75u at the same six series L=10u (W/L 1/80, 45 um2, sigma down by
sqrt(30/45) = 0.82); the self-cascode's top device widened with them (W=7.5u) so that its ratio
to the unit, and the cascode level VM, stay as they were. The LSB is set by the ratio of NB
(four units) to the units, so it does not move with the unit's size.

Runs: `signoff sim signoff/tomeli.toml dac_mm --corner C -j 3` for C = tt, slow, fast.

| corner | dnl_31_32_lsb range | sigma | dnl_worst_lsb max | lsb_na range | monotonic |
|---|---|---|---|---|---|
| tt | -0.405 .. +0.194 | 0.136 | 0.405 (sample 20) | 1.018 .. 1.203 | 1 in all |
| slow | -0.454 .. +0.200 | 0.151 | 0.454 (sample 20) | 0.976 .. 1.172 | 1 in all |
| fast | -0.216 .. +0.319 | 0.117 | 0.319 | 1.130 .. 1.292 | 1 in all |

Met at every corner. Cost: 71 units of 45 um2 (3,200 um2 of unit gate) and a unit array 75 um
wide against 57 um; the drawn DAC grew from 6,380 to 8,424 um2 in the same plan (7,203 um2 after
a tighter track pitch and a new order of the bands).
