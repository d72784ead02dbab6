# bias_copies, attempt 1: the first cut's cascode mirrors, units 4u/10u

Rows bias_copies_igm, bias_copies_icmp, bias_copies_ilvl: each copy against IBIAS/2 in the load it
sees in the front end, mean +- 3 sigma over 30 fixed-seed samples within +-2%, schematic.

Circuit: NMOS reference of two 4u/10u units under a diode-connected 2u/2u cascode; ILVL and an inner
unit cascoded from the same line; PMOS reference 4u/10u under a 2u/2u cascode diode; IGM and ICMP
PMOS units with cascodes. About 40 um2 a unit, 13 devices.

Run: `signoff sim signoff/tomeli.toml bias_mm --corner tt,slow,fast --samples 30` (schematic).

| copy | tt | slow | fast |
|---|---|---|---|
| IGM mean +- 3 sigma (%) | -6.28 / +6.87 | -7.00 / +6.74 | -3.29 / +9.12 |
| ICMP (%) | -5.89 / +6.43 | -6.61 / +6.42 | -2.98 / +8.71 |
| ILVL (%) | -5.77 / +6.73 | -6.81 / +6.81 | -2.65 / +6.95 |

Why it missed: NMOS units in deep weak inversion (VGS 0.09 to 0.21 V), about 1.7% sigma a unit,
and the reference diode unsaturated at fast (VDS = VGS = 0.09 V): doc/notes/bias-copies.md.
