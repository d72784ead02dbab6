# dac_dnl, attempt 3: units of eight series W=0.75u L=10u (60 um2)

Rows dac_dnl and dac_dnl_worst (+-0.5 LSB, every sample), as in doc/attempts/dac_dnl-2.md;
extracted core, 30 fixed-seed samples at tt, slow and fast.

Why again: the sink reference of doc/notes/dac-diode-tempco.md added devices to the drawn DAC,
so the extracted netlist, and with it every mismatch draw, changed. With the units of attempt 2
(45 um2) the new draws gave (`signoff sim signoff/tomeli.toml dac_mm --corner tt,slow,fast
--samples 30 -j 2`):

| corner | dnl_31_32_lsb mean / sigma | min .. max |
|---|---|---|
| tt | -0.026 / 0.148 | -0.489 .. +0.237 |
| slow | -0.034 / 0.163 | -0.545 .. +0.257 (sample 20: missed) |
| fast | +0.112 / 0.130 | -0.293 .. +0.335 |

The design's target (R12: 0.5 LSB at 3 sigma) holds at slow only just (3 x 0.163 = 0.49), and a
row that judges every one of 30 samples then fails on about one draw in ten; attempt 2 passed on
its draws at 3.0 sigma. A sigma of about 0.14 LSB leaves 3.5 sigma.

Change (spice/tomeli_dac.sp, layout/dac.py): each unit is eight series W=0.75u L=10u (W/L 1/107,
60 um2, sigma down by sqrt(45/60) = 0.87); the self-cascode's bottom unit with it (VM = UT ln 162,
5.1 UT). The drawn core: 75.7 x 185.7 um = 14,057 um2 (`make layout`; `signoff run
signoff/core.toml --only drc,lvs -j 2`: DRC clean, LVS matched).

Runs: `signoff sim signoff/tomeli.toml dac_mm --corner tt,slow,fast --samples 30 -j 3`, extracted:

| corner | dnl_31_32_lsb mean / sigma | min .. max | dnl_worst_lsb max | lsb_na range | monotonic |
|---|---|---|---|---|---|
| tt | -0.008 / 0.131 | -0.302 .. +0.254 | (row max 0.374, fast) | 0.965 .. 1.175 (all corners) | 1 in all |
| slow | -0.013 / 0.143 | -0.334 .. +0.275 | | | 1 in all |
| fast | +0.128 / 0.118 | -0.137 .. +0.374 | 0.374 | | 1 in all |

Verdict: adopted. dac_dnl, dac_dnl_worst, dac_monotonic and dac_lsb met at every corner. Cost:
about 1,600 um2 of core area (unit array 21 um taller) and about 1.8 times the gate current on
VBN (inversion charge as L squared), which the LSB takes: 1.100 nA at ff, 70 C against 1.142
(scratch deck of doc/notes/dac-diode-tempco.md).
