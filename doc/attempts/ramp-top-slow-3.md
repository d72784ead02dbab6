# ramp-top-slow, attempt 3: the swing 15 % lower, the capacitor 18 % larger

Tried: rhigh 17 x 45 um (about 2.5 Mohm, dV x 0.85) and C 2.35 pF (two 28 um plates), boost
m = 8 on 95 level units, reset switches 4.7u, the VREF branch's mirror 2u/8u (its sigma 8.8 to
4.0 mV at slow), with attempt 1's cascode bias.
Runs: `benches/block/run.sh integ ss 1.08 0` (schematic): dV 0.332 V at slow (0.252 V tt, 0.172 V
fast); VTH+ at slow about 0.757 V nominal and, with attempt 2's sigma of about 14 mV, 0.80 V at
+3 sigma; `signoff sim signoff/tomeli.toml model --corner slow --samples 30` and `--corner fast`
(extracted core): rel_error 2.59 to 7.96 % at slow, 3.70 to 10.45 % at fast; residual met.
Figure: VDD - VTH+ about 0.28 V at +3 sigma at slow, against 0.33 V; the Gm needs 0.264 V there
(attempt 1), so the net current stays positive to the top.
Why it falls short: the aim needs the swing of attempt 2, which fast's reset level does not
allow. Kept as the best of the three; the search now decides on measured ramps up to VTH+
(model and benches/meas/trim.ctl), so the top's fall is seen where it remains.
