# rel_error, attempt 5: the DAC's sink reference at the sinks' drain level

Row rel_error (12 %, 50 uA to 1 mA, after the two-point fit, T +- 10 C stepped inward), model
bench, 30 fixed-seed samples, extracted core, as in doc/attempts/rel_error-4.md.

Cause addressed: at fast the zero-input current's drift followed the calibrated code at about
0.077 nA a code, the DAC step rising 3.1 %/10 C while the Gm's offset falls 2.1 %/10 C
(doc/notes/gm-drift-dac-tempco.md). 2.2 of the step's 2.9 %/10 C came from the sink reference
diode NB sitting at VDS = VGS, under 3 UT at ff, 70 C (doc/notes/dac-diode-tempco.md).

Change (spice/tomeli_dac.sp, layout/dac.py): three of NB's units under a cascode on VCN (the bits'
drain level), the fourth a diode on VBN carrying the current of a level shift from the cascode's
drain NBT (tomeli_dac_shift, 20 series W=0.15u L=4u). Scratch DAC deck at ff, 1.32 V, 60 and
70 C: LSB coefficient +2.88 -> +1.29 %/10 C (tt +0.71 -> +0.56, ss +0.66 -> +0.57). Drawn core
75.2 x 165.4 um, DRC clean, LVS matched (`signoff run signoff/core.toml --only drc,lvs -j 2`).

Run: `signoff sim signoff/tomeli.toml model --corner fast --samples 30 -j 4` (extracted; the new
layout draws new mismatch samples):

| figure, fast | attempt 4 (adopted before) | this attempt |
|---|---|---|
| drift against code, line through 30 samples | 0.074 nA a code | 0.051 nA a code |
| drift_na | -1.06 .. +0.64 | -0.75 .. +0.50 |
| calibrated codes | 19 .. 41 | 19 .. 45 |
| err_signed_pct | -11.13 .. +13.09 | -7.59 .. +12.12 |
| residual_na | 1.38 .. 3.02 | 1.50 .. 2.72 |

The schematic core (`--schematic`, same command) gave 5.21 .. 8.83 % (drift -0.67 .. +0.25,
codes 23 .. 40, 0.055 nA a code).

Verdict: kept (the drift's spread fell from 1.69 to 1.25 nA), but rel_error still missed at fast
by one sample: 12.12 % at code 45. The errors now lean positive: the charge per pulse rises
about 3.4 % when fast cools by 10 C (err at 1 mA, 3.0 to 3.9 %), and that adds to the positive
drifts. Next: the swing's temperature coefficient (attempt 6).
