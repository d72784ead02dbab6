# bias_copies, attempt 2: self-cascode mirrors, NMOS 2u x 80u, PMOS 2u x 40u (in the netlist)

Circuit: every NMOS unit eight series 2u/10u devices with a 20u/1u cascode on the same gate line
(IBIAS); every PMOS unit four series 2u/10u with a 10u/1u cascode (gate line PD). 160 um2 an NMOS
unit, 80 um2 a PMOS unit: about 900 um2 of gate in all, 49 devices.

Run: `signoff sim signoff/tomeli.toml bias_mm --corner tt,slow,fast --samples 30 -j 3` (schematic).

| copy | tt | slow | fast |
|---|---|---|---|
| IGM mean +- 3 sigma (%) | -2.47 / +2.15 | -2.36 / +2.61 | -2.70 / +1.38 |
| ICMP (%) | -2.64 / +2.37 | -2.55 / +2.84 | -2.87 / +1.60 |
| ILVL (%) | -1.57 / +1.45 | -1.64 / +1.62 | -1.41 / +1.27 |

ILVL met. IGM and ICMP pass two mirrors (NMOS inner copy, then PMOS): sigma 0.65% from the NMOS
inner copy against the reference and 0.43% from the PMOS pair (100-sample scratch run at tt), and
the PMOS gate current takes 0.2 to 0.8% off them (0.8% at fast).
