# rel_error_offset, attempt 3: rppd in the IGM path, so that the LSB falls with T (built)

Case and cause as in rel_error_offset-1.md.

Built: XRG in tomeli_core, rppd w=0.5u l=70u b=16 (0.63 Mohm, tc about +170 ppm/K), between the
IGM pin (bias tree and the DAC's IREF) and the Gm's IGM pin (its reference diode XMR). XMR's gate
is unchanged, so the Gm is too; the DAC's MA sees IGM x R (about 32 mV at 50 nA) more, and in weak
inversion its current carries exp(IGM R / n UT), whose exponent falls as UT rises. MA, six series
1.1u/8u as before, now gives 16 LSB; PA became four units and PB one (the old PB, a stack of two,
drifted at fast), so PB still gives 4 LSB. The resistor sits in the gap between the DAC and the
Gm half; PA and PB are drawn as PA PA PB PA PA columns. The schematic's XCN1 is now the two 8.5u
halves that are drawn (doc/notes/gm-xcn1-halves.md), which moved the nominal drift at fast.

Seen (model, nominal sample, extracted core, `signoff sim signoff/tomeli.toml model --corner C
--samples 0 --at vos=-4.5e-3,4.5e-3`):

| corner | -4.5 mV: code, drift, error | +4.5 mV: code, drift, error | before, -4.5 / +4.5 mV |
|---|---|---|---|
| tt | 11, +0.32 nA, 5.93 % | 48, +0.29 nA, 5.63 % | 10.56 / 8.99 % |
| slow | 12, +0.23 nA, 5.18 % | 46, -0.24 nA, 4.72 % | 10.72 % / did not run |
| fast | 10, -0.23 nA, 5.85 % | 48, +0.86 nA, 10.81 % | 8.94 / 12.99 % |

The slow +4.5 mV run before the change stopped in the search deck's operating point (ngspice's
transient fallback twice); the tt +4.5 mV run here reran its dynamics deck at reltol 1e-3
(op_relaxed 1). Block bench at tt (`benches/block/run.sh dac`, schematic): LSB 1.078 nA, supply
0.069 uA against 0.07, output resistance 4.6 Gohm at code 63 (10.6 before) against 3 Gohm, LSB
ratio at IGM 60 / 40 nA 1.81 (1.50 before: the exponential adds to the proportion).

Kept: the row is met at every corner. The rows and listed misses on the whole netlist are those
of the sign-off run quoted in README.md.
