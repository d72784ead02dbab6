# rel_error and residual, attempt 4: lv cascodes XCN2 12u/4u, XCN1 24u/4u (adopted)

Rows residual and rel_error, as in doc/attempts/rel_error-1.md; lv devices only, as in attempt 3.

Change (spice/tomeli_gm.sp): the output cascode XCN2 12u/4u, the input cascode XCN1 24u/4u
(twice XCN2's W/L), both lv, replica XBN1/XBN2 unchanged. Against attempt 3, XCN2 is narrower:
its VGS is about 6 mV higher, so Q5 sits that much under Q4 and the mirror's balance moves above
mid-ramp at fast (+1.4 nA at mid-ramp). The stage's conductance falls as the mirror warms, so the
current at mid-ramp falls by 0.25 nA from 70 C to 60 C, which centres the model's drift near the
-0.28 nA that attempt 3 asked for. The mirror keeps 0.22 V at fast (0.18 V before).

Block sweep (core, code 32, inputs shorted, OUT 0.22 to 0.8 V at the corner's temperature and
10 C inward, plain ngspice with the kit's corner models, scratch deck; chord over the corner's
ramp VRST to VTH+, drift at mid-ramp):

| corner (ramp) | chord g (nS) before / now | I(T+-10) - I(T) at mid (nA) before / now | I(VRST) - I(mid) (nA) before / now |
|---|---|---|---|
| fast (ff, 1.32 V, 70 C; 0.30 to 0.57 V) | -14.93 / -4.49 | +0.98 / -0.25 | +2.29 / +0.80 |
| ff, 1.08 V, 70 C (0.27 to 0.54 V) | -16.40 / -6.44 | +0.88 / -0.24 | +2.66 / +1.32 |
| tt (0.37 to 0.67 V) | -2.28 / -1.85 | -0.07 / +0.07 | +0.37 / +0.31 |
| slow (ss, 1.08 V, 0 C; 0.426 to 0.747 V) | -3.09 / -2.68 | -0.01 / +0.06 | +0.34 / +0.27 |

XCN2 at 14u and 10u (XCN1 24u) gave -4.00 and -5.49 nS with drifts -0.06 and -0.63 nA at fast.

Saturation, from the operating point at VRST (vds - vdss of the kit's PSP model, same sweep):

| device at VRST | fast 0.30 V before / now | ff 1.08 V 0.27 V before / now | tt 0.37 V before / now | slow 0.426 V before / now |
|---|---|---|---|---|
| output cascode XCN2 | -5 / -47 mV | -30 / -70 mV | +27 / -20 mV | +51 / -2 mV |
| mirror's top unit XNM2a | -51 / -6 mV | -53 / -12 mV | +30 / +80 mV | +91 / +145 mV |

At slow's top (0.747 V) the NMOS side keeps +313 mV (XCN2) and +153 mV (mirror); the PMOS
cascode XCP1 is at -95 mV there, as before (not changed here). The edge moves from the mirror
into the cascode: at VRST, fast and ff at 1.08 V, the output current is still flatter than
before (last column of the first table), but by this measure the cascode is not saturated there,
and at slow it is at the edge (-2 mV).

The model, 30 samples a corner. Schematic core as in attempt 3 (`signoff sim CONFIG model
--corner C --samples 30 -j 3`); extracted from the drawn core with layout/gm.py updated
(`signoff sim CONFIG model --corner C --samples 30 -j 3`, CONFIG a scratch copy of
signoff/tomeli.toml whose schematic and layout entries point at a scratch copy of the project
with this netlist and layout, its GDS from `make layout` there; the same files as now in
spice/ and layout/):

| figure | fast before (extracted) | fast schematic | fast extracted | tt schematic | tt extracted | slow schematic | slow extracted |
|---|---|---|---|---|---|---|---|
| residual_na | 2.76 .. 4.76 | 1.59 .. 2.75 | 1.38 .. 3.02 | 1.42 .. 2.50 | 1.38 .. 2.58 | 1.47 .. 2.63 | 1.44 .. 2.69 |
| err_pct | 5.9 .. 20.1 | 5.16 .. 10.16 | 5.10 .. 13.10 (c) | 5.14 .. 9.35 | 5.00 .. 10.24 | 2.83 .. 8.84 | 2.83 .. 9.85 |
| gout_ns | -18.2 .. -10.7 | -4.70 .. -3.40 | -4.48 .. -3.42 | -1.87 .. -1.68 | -1.88 .. -1.67 | -2.25 .. -1.60 | -2.45 .. -1.65 |
| drift_na | -0.03 .. +1.30 | -0.77 .. +0.35 | -1.06 .. +0.64 | -0.40 .. +0.35 | -0.57 .. +0.56 | -0.32 .. +0.38 | -0.42 .. +0.56 |

(c) one sample over 12 %: sample 21, code 41 (an offset of 9 LSB), drift +0.64 nA. The extracted
samples' codes spread wider (19 to 41) than the schematic's (24 to 40), and the drift with them
(-1.06 nA at code 19 to +0.64 nA at code 41, about 0.077 nA a code). With the fit's error at
about 3.2 % + 11.3 % per nA of drift plus 2.8 % of noise and count, 12 % holds for a drift
window of 1.63 nA (-1.10 to +0.53 nA); this spread is 1.69 nA, so no centring by the stage
alone meets it: the spread has to shrink (the DAC step's temperature coefficient against the
Gm's, or the offset's sigma).

Before, at tt and slow (extracted, the same bench): residual 1.45 .. 2.51 and 1.52 .. 2.65 nA,
err_pct 5.0 .. 9.2 and 2.8 .. 8.3 %; no schematic run of the old netlist at tt and slow was made.
The extracted core draws other samples than before (codes 15 to 42 at tt and 14 to 42 at slow),
and the worst err_pct at tt and slow rose by 1.0 and 1.5 points, following the wider codes
(the drift follows the code); core_mm's drift on the schematic at tt and slow (below) did not
widen. Extracted tt and slow: `signoff sim CONFIG model --corner tt,slow --samples 30 -j 3`.

Other rows, schematic (`signoff sim CONFIG core_mm gm --corner tt,slow,fast --samples 30 -j 3`):

| figure | tt | slow | fast | before (doc/design.md) |
|---|---|---|---|---|
| gm50_dev_pct, nominal (gm_linearity, +-10 %) | -0.89 | -1.19 | -0.42 | -0.94 / -1.23 / -0.62 |
| Gm (uS), nominal | 3.956 | 4.006 | 3.613 | 3.974 / 4.021 / 3.664 |
| ioff at code 32, mean -/+ 3 sigma (core_ioff, +-25 nA) | -16.00 / +15.57 | -16.71 / +15.00 | -13.83 / +15.98 | -16.35 / +14.91, -16.49 / +14.92, -18.74 / +9.69 |
| core_reach, least margin_lsb (at least 2) | 18.85 | 18.97 | 19.40 | 19.3 / 18.9 / 19.7 |
| core_mm drift_na, 30 samples | -0.29 .. +0.28 | -0.29 .. +0.28 | -0.23 .. +0.45 | -0.44 .. +0.16, -0.35 .. +0.21, -1.84 .. -0.76 |
| core supply (uA), nominal, gm bench | 1.482 | 1.338 | 1.612 | 1.482 / 1.338 / 1.612 |

Drawn: layout/gm.py draws XCN1 as two 12u/4u columns on either side of XCN2 (12u/4u), and the
input switches with the PMOS cascodes in a fourth row: 75.2 x 163.4 um = 12,291 um2 for the core
(12,324 before); `make layout`, then `signoff run signoff/core.toml --only drc,lvs -j 3`: DRC
clean, LVS matched. The full `signoff run signoff/core.toml` was not run.

Verdict: adopted. Residual and rel_error are met at fast, tt and slow on the schematic (the
targets set for this work), with gm_linearity, core_ioff and core_reach kept; the output
conductance at fast is 3.4 to 4.7 nS (target about 5) with lv devices only. Not met: rel_error
at fast on the extracted core, by one sample of 30 (13.10 %, note (c)); and the output cascode
at VRST is not saturated by the model's vdss at fast (-47 mV) and ff, 1.08 V (-70 mV), and sits
at -2 mV at slow. What is left of the drift follows the calibrated code through the DAC step's
temperature coefficient (doc/notes/gm-drift-dac-tempco.md).
