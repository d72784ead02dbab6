# rel_error_offset, attempt 3: rppd in the IGM path, so that the LSB falls with T (built)

Case and cause as in rel_error_offset-1.md.

Built: XRG in tomeli_core, rppd w=0.5u l=70u b=16 (0.63 Mohm, tc about +170 ppm/K), between the
IGM pin (bias tree and the DAC's IREF) and the Gm's IGM pin (its reference diode XMR). XMR's gate
is unchanged, so the Gm is too; the DAC's MA sees IGM x R (about 32 mV at 50 nA) more, and in weak
inversion its current carries exp(IGM R / n UT), whose exponent falls as UT rises. MA is six
series 0.55u/8u (8 LSB with the lift), PA two units and PB one (the old PB, a stack of two,
drifted at fast), PC and PD two series 0.5u/10u; doc/notes/dac-lsb-follows-gm.md gives the
first form, with MA at 1.1u and PA four units, and why it was changed. The resistor sits in the
gap between the DAC and the Gm half; PA and PB are drawn as PA PB PA columns. The schematic's XCN1
is now the two 8.5u halves that are drawn (doc/notes/gm-xcn1-halves.md), which moved the nominal
drift at fast.

Seen (model, nominal sample, extracted core, `signoff sim signoff/tomeli.toml model --corner C
--samples 0 --at vos=-4.5e-3,4.5e-3`):

| corner | -4.5 mV: code, drift, error | +4.5 mV: code, drift, error | before, -4.5 / +4.5 mV |
|---|---|---|---|
| tt | 11, +0.37 nA, 6.69 % | 47, +0.35 nA, 6.15 % | 10.56 / 8.99 % |
| slow | 9, +0.37 nA, 6.87 % | 47, -0.35 nA, 5.78 % | 10.72 % / did not run |
| fast | 13, -0.18 nA, 5.51 % | 46, +0.80 nA, 10.37 % | 8.94 / 12.99 % |

Before the change the slow +4.5 mV run stopped in the search deck's operating point (ngspice's
transient fallback twice). Here the tt +4.5 mV and slow -4.5 mV runs each reran one deck at
reltol 1e-3 (op_relaxed 1). The first form gave 10.81 % at fast, +4.5 mV (code 48, drift +0.86
nA), 5.63 to 5.93 % at tt and 4.72 to 5.18 % at slow.

Kept: the row is met at every corner. The rows and listed misses on the whole netlist are those
of the sign-off run quoted in README.md.
