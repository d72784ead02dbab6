# ramp-top-slow, attempt 2: the swing 28 % lower, the capacitor 40 % larger

Tried: dV = 100 nA x R with rhigh 14 x 46 um (2.12 Mohm, x 0.716) and C 2.79 pF (x 1.395), so
that the charge per pulse stays; the boost and the reset switches scaled for the time constant.
Runs: `signoff sim signoff/tomeli.toml comp_mm --corner slow --samples 30` (schematic): VTH+
0.687 to 0.733 V, sigma 13.8 mV, so VDD - VTH+ = 0.334 V at +3 sigma (met, by 4 mV);
`signoff sim signoff/tomeli.toml model --corner fast --samples 30` (extracted core): rel_error
up to 14.7 % against the 12 % row, drift down to -0.95 nA.
Why it was not kept: at fast (F3) VRST is 0.27 V at ff, 1.08 V, 70 C against the NMOS output's
floor of about 0.345 V, so with dV 0.144 V half the fast ramp runs with the output sink in
triode, and rel_error fails. The swing can come down this far only with a reset level of less
corner spread (f3-vrst-fast), not built.
