# rel_error and residual, attempt 3: wide, long lv NMOS cascodes (XCN1 24u/4u, XCN2 16u/4u)

Rows residual (0.5 to 4 nA) and rel_error (12 %), model bench, 30 fixed-seed samples a corner,
as in doc/attempts/rel_error-1.md. The specification asks for 1.2 V sg13_lv MOS only, so the
thick-oxide cascodes of attempt 2 are left out; this attempt and the next use lv devices only.

Cause, from device sweeps (one lv NMOS or a stack of four, ff, 70 C, 555 nA, DC sweep; scratch
script): the mirror 8u/40u has ro 2.9 Mohm at VDS 0.18 V, 5.1 Mohm at 0.20 V and 9 Mohm at
0.22 V; its VGS is 0.25 V there, and a low-voltage cascode mirror cannot put its input drain
above its gate, so the mirror gets at most about 0.23 V. A 4u/2u cascode is in moderate
inversion (VGS 0.145 V) and gains 26 at VDS 0.2 V; a wide one (16u/4u, VGS 0.073 V, weak
inversion) gains 33 to 39 at 0.15 to 0.26 V and, on the same VCN, lifts its source (the
mirror's drain Q5) by about 60 mV. Wider mirrors (16u/40u, 32u/40u) have less VGS than the
VDS that they would need, so the mirror stays 8u/40u.

Change (spice/tomeli_gm.sp, lv only): XCN2 16u/4u, XCN1 24u/4u (in triode: its width sets Q4
against Q5, the mirror's balance), replica XBN1/XBN2 unchanged (VCN 0.346 V at fast).

Block sweep (core, code 32, inputs shorted, OUT 0.22 to 0.8 V at the corner's temperature and
10 C inward, plain ngspice with the kit's corner models, scratch deck; chord over the corner's
ramp, VRST to VTH+, drift at mid-ramp):

| netlist | fast chord (nS) | fast I(60 C) - I(70 C) at mid (nA) | tt chord / drift | slow chord / drift |
|---|---|---|---|---|
| before (4u/2u both) | -14.93 | +0.98 | -2.28 / -0.07 | -3.09 / -0.01 |
| XCN2 = XCN1 = 16u/4u | -3.83 | +0.37 | -1.96 / +0.02 | -2.69 / +0.02 |
| XCN1 18u, 20u, 24u (XCN2 16u/4u) | -3.83, -3.83, -3.82 | +0.24, +0.14, +0.03 | -1.96 / +0.03 .. +0.05 | -2.69 / +0.03 .. +0.04 |
| both 16u/6u | -3.97 | +0.53 | -1.78 / +0.03 | -2.57 / +0.03 |

The model, schematic core (a scratch copy of signoff/tomeli.toml without the core's layout
block, its schematic path on a scratch copy of spice/ with this netlist): `signoff sim CONFIG
model --corner fast --samples 30 -j 3`:

| figure (30 samples, fast) | before (extracted) | attempt 3 (schematic) |
|---|---|---|
| residual_na | 2.76 .. 4.76 | 1.33 .. 2.85 |
| err_pct | 5.9 .. 20.1 | 5.11 .. 12.71 (sample 7 over 12) |
| gout_ns | -18.2 .. -10.7 | -3.62 .. -3.03 |
| drift_na | -0.03 .. +1.30 | -0.56 .. +0.59 |

Verdict: not adopted; residual met, rel_error missed by one sample (sample 7: code 38, drift
+0.59 nA, 12.71 %). The error at 50 uA follows the drift: over the 30 samples it is about
3.2 % + 11.3 % per nA of drift, plus 2.8 % of noise and count on the same side, so that 12 %
holds for drift between about -1.1 and +0.53 nA. The drift follows the calibrated code
(doc/notes/gm-drift-dac-tempco.md; here -0.56 nA at code 22 to +0.59 nA at code 38), so its
centre (+0.03 nA) should sit near -0.28 nA. The stage's own part can move it: attempt 4.
