# rel_error, attempt 6: the swing's resistor in rhigh, DAC units of 60 um2 (adopted)

Row rel_error as in doc/attempts/rel_error-5.md; extracted core, 30 fixed-seed samples a corner.

Cause addressed: Q = C dV / (Gm R). With the swing dV = I R from rppd (+170 ppm/K) and the Gm
falling about 2.8 %/10 C at constant current, the charge per pulse moved about 3 % over the 10 C
step at every corner (err at 1 mA: tt 3.1 to 3.5 %, slow -2.7 to -3.3, fast 2.9 to 3.9; plan
2 %, signoff/pending q-tempco), which the two-point fit cannot take.

Change (spice/tomeli_integ.sp): XRR, VREF's resistor, is rhigh (w=0.5u l=45u b=19, 2.96 Mohm,
-2300 ppm/K) in place of rppd (w=0.5u l=60u b=95, same value). Its corner spread is +-25 %
(rppd +-10 %), so the swing spreads more (R11's +-15 % is missed further, signoff/pending
q-spread); the swing at slow (wcs, 0 C) is 0.41 V and the ramp's top 0.84 V.

Runs (`signoff sim signoff/tomeli.toml model --corner C --samples 30 -j 3`; these scratch runs had
the resistor at l=50u, 3.28 Mohm, and the comparator's NMOS-only switch):

| figure | fast, attempt 5 | fast, rhigh | then units of 60 um2: fast | tt | slow |
|---|---|---|---|---|---|
| err_pct worst | 12.12 | 11.24 (code 19, -11.24) | 8.77 | 6.80 | 7.53 |
| err_signed_pct | -7.59 .. +12.12 | -11.24 .. +8.75 | -8.77 .. +5.18 | -4.67 .. +6.80 | -4.16 .. +7.53 |
| err at 1 mA (the fit's gain over 10 C) | 3.0 .. 3.9 | 0.3 .. 1.5 | 0.4 .. 1.4 | -0.9 .. +0.9 | -1.1 .. -0.5 |
| drift_na | -0.75 .. +0.50 | -0.77 .. +0.48 | -0.55 .. +0.17 | -0.40 .. +0.17 | -0.16 .. +0.41 |
| residual_na | 1.50 .. 2.72 | 1.35 .. 2.82 | 1.13 .. 2.64 | 1.41 .. 2.64 | 1.61 .. 2.77 |
| swing_mv, sample 1 | 260 | 215 | 215 | 314 | 409 |

With rhigh alone fast leaned the other way (-11.24 % at code 19). The DAC's units then grew to
eight series W=0.75u L=10u (60 um2) for dac_dnl (doc/attempts/dac_dnl-3.md), which drew new
samples again (codes 23 to 38 at fast) and lowered the drift against the code to 0.043 nA a code
at fast (0.033 at tt and slow): LSB coefficient +1.06 %/10 C at ff 70 C in the scratch deck of
doc/notes/dac-diode-tempco.md.

The netlist as adopted (l=45u, 2.96 Mohm; with it the comparator's switch became a transmission
gate, doc/notes/comp-hyst-switch.md, which draws new samples again) in the sign-off run
`signoff run signoff/tomeli.toml -j 6` (model bench, extracted core, 30 samples a corner):

| figure | tt | slow | fast |
|---|---|---|---|
| err_pct worst | 7.31 | 7.24 | 10.29 (sample 29) |
| err at 1 mA | -0.97 .. +1.27 | -1.13 .. -0.48 | +0.50 .. +1.24 |
| drift_na | -0.50 .. +0.32 | -0.30 .. +0.49 | -0.71 .. +0.24 |
| residual_na | 1.30 .. 2.75 | 1.52 .. 2.59 | 1.10 .. 2.72 |
| swing_mv | 254 .. 320 | 332 .. 414 | 173 .. 225 |

Verdict: adopted. residual and rel_error met at tt, slow and fast; the least margin is 1.7 points
of rel_error at fast. A series mix of rhigh and rppd would centre fast's errors (about +-7.5 %)
but take the tt and slow gain back up and the charge per pulse's coefficient to about 2 %; not
tried.
