# rel_error and residual, attempt 2: thick-oxide cascodes 8u/4u (not adopted)

Rows residual and rel_error, as in doc/attempts/rel_error-1.md.

Change (spice/tomeli_gm.sp): the output cascode XCN2 sg13_hv_nmos 8u/4u (the same density as 4u/2u,
so the replica XBN2 stays 0.5u/8u thick oxide) and the input cascode XCN1 13u/4u (1.6 times XCN2:
in triode at VDS 0.04 to 0.07 V, it sets Q4 = Q5 near mid-ramp). A thick-oxide 8u/4u gains 112 at
VDS 0.2 V and 210 at 0.3 V (ff, 70 C, 555 nA); its VGS is 17 mV lower than 4u/2u's, so the mirror
gets 0.205 V at fast instead of 0.185 V. The larger cascodes also draw less mismatch between Q4 and
Q5. XCN1's width was picked from the block sweep: 10u, 10.8u, 12u and 13u give I(60 C) - I(70 C) at
mid-ramp of +0.29, +0.12, -0.09 and -0.22 nA at fast (0.06 to 0.09 nA at tt and slow, any width);
13u was taken because the fit's error at 50 uA grows with a positive drift (the charge per pulse at
fast already moves by about +5 % over 10 C).

Block sweep (as in attempt 1; chord over the corner's ramp, drift at mid-ramp):

| corner | chord g (nS) before / now | I(T+-10) - I(T) at mid (nA) before / now | I(VRST) - I(mid) (nA) before / now |
|---|---|---|---|
| fast (ff, 1.32 V, 70 C; 0.30 to 0.57 V) | -14.9 / -3.84 | +0.98 / -0.22 | +2.29 / +0.91 |
| ff, 1.08 V, 70 C (0.27 to 0.54 V) | -16.4 / -7.43 | +0.88 / -0.20 | +2.66 / +1.86 |
| tt (0.37 to 0.67 V) | -2.28 / -0.62 | -0.07 / +0.09 | +0.37 / +0.13 |
| slow (ss, 1.08 V, 0 C; 0.426 to 0.747 V) | -3.09 / -1.51 | -0.01 / -0.07 | +0.34 / +0.07 |

At the lowest start (0.27 V, ff, 70 C, 1.08 V) the stage gives 1.9 nA more than at mid-ramp (2.7 nA
before): still saturated enough to ramp, better than before. At slow the replica stack puts VCN at
1.04 V, 40 to 50 mV under VDD, so its 25 nA source XBS2 runs at about 20 nA (core supply 1.340 uA
against 1.345 uA before); both cascode gates move together, so the mirror balance does not change.
Core supply at tt and fast unchanged (1.488 / 1.617 uA).

The model, 30 samples a corner: schematic as in attempt 1 (`signoff sim CONFIG model --corner C
--samples 30 -j 3`), and extracted from the core drawn with the thick-oxide cascodes (`make
layout`, then `signoff sim signoff/tomeli.toml model --corner C --samples 30 -j 3`). That drawing
(layout/gm.py at the time): the thick-oxide arrays (XCN1 and XCN2 with their dummies; XBN2) each in
a ThickGateOx box 0.4 um past their active and poly with 0.7 um of margin each side (TGO.b, TGO.d),
a gate spine for each of XCN1 and XCN2 (thick gates on one bar sat 0.21 um apart, Gat.b1 asks
0.25), and the input switches with the PMOS cascodes moved to a fourth row; Gm half 74.9 x 63.2 um,
core 75.2 x 163.4 um = 12,291 um2 (11,891 before); `signoff run signoff/core.toml -j 3`: DRC clean,
LVS matched (the hv devices extracted as sg13_hv_nmos), core_gm_linearity -1.24 to -0.27 %.

| figure | fast before (extracted) | fast schematic | fast extracted | tt schematic | tt extracted | slow schematic | slow extracted |
|---|---|---|---|---|---|---|---|
| residual_na | 2.76 .. 4.76 | 1.41 .. 2.97 | 1.24 .. 2.47 | 1.31 .. 2.52 | 1.27 .. 2.58 | (a) | 1.46 .. 2.51 |
| err_pct | 5.9 .. 20.1 | 5.21 .. 11.27 | 5.19 .. 15.42 (b) | 5.14 .. 9.13 | 4.92 .. 11.12 | (a) | 2.85 .. 12.14 (c) |
| gout_ns | -18.2 .. -10.7 | -3.32 .. -2.33 | -3.33 .. -2.40 | -0.60 .. -0.44 | -0.60 .. -0.43 | (a) | -1.14 .. -0.48 |
| drift_na | -0.03 .. +1.30 | -0.83 .. +0.44 | -0.90 .. +0.78 | -0.42 .. +0.37 | -0.48 .. +0.37 | (a) | -0.60 .. +0.26 |

(a) the schematic run at slow stopped at sample 25 (see below); its nominal run gave residual 2.50
nA, err_pct 6.24 %, gout_ns -0.83, drift_na -0.05 nA. (b) one sample over 12 %: sample 18, code 43
(an offset of 11 LSB), drift +0.78 nA. (c) one sample over 12 %: sample 18 again, code 45. Before
(extracted, the same commands on the earlier drawing): tt residual 1.45 .. 2.51, err_pct 5.0 ..
9.2, gout_ns -2.4 .. -2.1, drift_na -0.43 .. -0.04; slow 1.52 .. 2.65, 2.8 .. 8.3, -3.6 .. -2.2,
-0.27 .. +0.43. The spread of the calibrated code is the same (sigma 5.2 LSB at tt and slow, 4.3 at
fast, against 5.2, 5.3 and 4.5 before), but the extracted netlist's device order changed with the
drawing, so each sample draws other values: sample 18 is a 2.5 sigma offset in this drawing and a
small one before.

Verdict: not adopted. The specification says the macro uses 1.2 V sg13_lv MOS, and the sg13_hv_nmos
is a thick-oxide device outside it; spice/tomeli_gm.sp and layout/gm.py are as committed. On the
figures alone: the output conductance at fast is 2.4 to 3.3 nS (target about 5) and the residual is
met with 1 nA to spare at every corner. rel_error at fast is met on the schematic and missed by one
extracted sample: the drift that is left follows the sample's offset, through the DAC step's
temperature coefficient at fast (+3.1 %/10 C) against the offsets' (-2.1 %/10 C), not through the
NMOS stage (doc/notes/gm-drift-dac-tempco.md).

Slow, schematic, sample 25: the model bench stopped with a division by zero. Its Gm curve has one
point at zero (200 uA of 0 to 1.1 mA, 0 C): at that step of the bench's DC sweep ngspice settled on
the all-off state (IGM 0.027 V, VCN 0.024 V) and went back to the biased state at the next step;
the sweep gives no error.
