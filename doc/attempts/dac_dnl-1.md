# dac_dnl, attempt 1: units of six series W=0.5u L=10u (30 um2)

Rows dac_dnl (31 -> 32 carry step less one LSB within +-0.5 LSB) and dac_dnl_worst (the largest
|step / LSB - 1| of all 63 steps at most 0.5 LSB), every one of 30 fixed-seed samples at tt,
slow and fast, schematic.

Circuit: tomeli_dac with units of six series W=0.5u L=10u (W/L 1/120, 30 um2, the plan's
least), MA of six W=1.1u L=8u.

Runs: `signoff sim signoff/tomeli.toml dac_mm --corner tt --samples 30 -j 3` and the same at
`--corner slow`; fast was not run once slow had missed.

| corner | dnl_31_32_lsb range | sigma | dnl_worst_lsb max | lsb_na range | monotonic |
|---|---|---|---|---|---|
| tt | -0.482 .. +0.228 | 0.160 | 0.482 (sample 20) | 1.010 .. 1.195 | 1 in all |
| slow | -0.546 .. +0.234 | 0.179 | 0.546 (sample 20) | 0.971 .. 1.166 | 1 in all |

Why it missed: sigma of the carry is 0.16 LSB at tt as the Pelgrom estimate said (2 % a unit
times sqrt(63)), so 3 sigma is 0.49 LSB with no margin; at 0 C the weak-inversion gm/ID is 10 %
higher (UT smaller), and sample 20, the worst draw of 30 (3.0 sigma), lands at -0.546 LSB.
