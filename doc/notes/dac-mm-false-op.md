# dac_mm: an operating point of the DAC that is no dc solution

Seen: `signoff run signoff/tomeli.toml` of commit 99c29e6, bench dac_mm, slow sample 27 (ss, 1.08 V,
0 C, mismatch seed 27, schematic DAC): the op at code 4 gave 0.08 nA out of OUT, where code 0
gave 34.03 nA and the LSB is 1.067 nA, so the step 3 -> 4 read 27.78 LSB and dac_dnl_worst
failed. The other 89 samples read at most 0.35 LSB.

The point: VBN 13 nV (about 0.23 V at every other code), NBT 0.391 V, equal to VCN; VBP, VCP,
VCN and IREF as at the other codes. PB still sources its 4 LSB into NBT there, and nothing at
those voltages takes it away, so the point does not satisfy the node equations.

Checks (copies of the run's deck outside the tree): a transient started from that point moves
(VBN 0.6 mV at 1 us, 6.4 mV at 10 us, 0.12 V at 200 us, VBN's node holding the gates of the 71
units, about 20 pF); the same op with reltol 1e-6 gives 29.76 nA and VBN 0.226 V; the deck with
four zero-volt probes in the DAC (PB's cascode source, the level shift's and NB cascode's drains,
NB's diode unit), which only reorders the matrix, gives 29.74 nA at code 4 and dnl_worst 0.178
LSB for the sample.

Cause: ngspice's dynamic gmin stepping (the bench runs with noopiter) stops on a point that its
convergence test accepts; the same kind of result as doc/notes/dac-startup.md. Not mended here:
the bench is not changed to pass, and the row stays listed (signoff/pending) until the DAC's
operating points are checked apart from ngspice's convergence test.
