# rel_error and residual, attempt 1: thick-oxide NMOS cascodes, input cascode widened

Rows residual (0.5 to 4 nA) and rel_error (12 %), model bench, 30 fixed-seed samples a corner.
Before this attempt the model with the extracted core met both at tt and slow but not at fast (ff,
1.32 V, 70 C): residual 2.76 to 4.76 nA, err_pct 5.9 to 20.1 %, gout_ns -18.2 to -10.7, drift_na
-0.03 to +1.30 (doc/notes/gm-fast-drift.md).

Cause: the NMOS output cascodes (lv, 4u/2u) gain about 25 at 555 nA, and the mirror under them sits
at VDS 0.18 V, its knee at 70 C (ro about 3 Mohm; 10 Mohm needs 0.22 V, which the ramp's start at
VRST 0.30 V does not leave). The input cascode XCN1 sits at VDS 0.065 V (its drain is the mirror
gate, 0.25 V), in triode, so Q4 is 12 mV under Q5 and the mirror halves differ by about 4 nA at 70
C, a difference that moves with the mirror's ro over temperature.

Change (spice/tomeli_gm.sp): XCN1, XCN2 and their replica XBN2 as sg13_hv_nmos (thick oxide), same
sizes, then XCN1 widened to 5.4u so that, in triode, it carries the mirror current at the VGS of
the saturated XCN2 (Q4 = Q5 at mid-ramp). A single thick-oxide device of 4u/2u gains 64 at VDS 0.2
V and 120 at 0.3 V, against 24 and 27 for the lv device (ff, 70 C, 555 nA, a DC sweep of one
device; scratch deck).

Block sweep (core, code 32, inputs shorted, OUT 0.22 to 0.8 V at 70 C and 60 C, ff, 1.32 V; plain
ngspice with the kit's corner models, scratch deck; chord from VRST 0.30 V to VTH+ 0.57 V, drift at
mid-ramp 0.435 V):

| netlist | chord g (nS) | I at mid (nA) | I(60 C) - I(70 C) at mid (nA) |
|---|---|---|---|
| before | -14.9 | -3.46 | +0.98 |
| thick-oxide cascodes, XCN1 4u | -5.0 | -3.05 | +0.86 |
| thick-oxide cascodes, XCN1 5.4u | -4.9 | +0.56 | -0.17 |

The model, schematic core (a scratch copy of signoff/tomeli.toml without the core's layout block,
spice/ from a scratch copy with this netlist): `signoff sim CONFIG model --corner fast --samples 30
-j 3`:

| figure (30 samples, fast) | before (extracted) | attempt 1 (schematic) |
|---|---|---|
| residual_na | 2.76 .. 4.76 | 1.44 .. 2.83 |
| err_pct | 5.9 .. 20.1 | 5.20 .. 12.15 (one sample over 12) |
| gout_ns | -18.2 .. -10.7 | -4.81 .. -3.30 |
| drift_na | -0.03 .. +1.30 | -0.90 .. +0.53 |

Verdict: residual met; rel_error missed by one sample (12.15 %, the sample with code 38 and drift
+0.53 nA). What is left of the drift follows the calibrated code (samples at code 38 and 39 drift
+0.26 to +0.53 nA, at 23 to 27 -0.5 to -0.9 nA): see doc/notes/gm-drift-dac-tempco.md. Not adopted;
attempt 2 lengthens the cascodes.

Weighed and not built: a source follower that lifts the input cascode's drain above the mirror gate
(so that it sits at mid-ramp) adds a pole at the mirror gates (about 2 pF on 1/gm of a 25 nA
follower, near 50 kHz) inside a loop whose only other node (the input drain, tens of fF) has a
unity-gain frequency of tens of MHz: it would need a compensation capacitor of tens of pF.
