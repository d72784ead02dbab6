# dac: output resistance at OUT

Seen (1): a unit sink (three series W=1u L=10u) has only about 5 Gohm of its own at 1 nA
(VA about 5 V). With a W=0.5u L=1u cascode a unit gave 120 Gohm at OUT = 0.3 V, so 63 units give
1.9 Gohm at code 63, under the 3 Gohm target.
Cause: the cascode's gain gm*ro is too low at that width and length.
Fix: cascode unit W=0.15u L=4u (m = bit weight): 450 Gohm per unit at OUT = 0.3 V; the block
reads 8 Gohm worst (code 63) at tt.

Seen (2): rout from a dc sweep of OUT with deriv() gave single points of 0.04 to 0.09 Gohm
between neighbours of 10 to 15 Gohm, at random codes.
Cause: solver noise. The default abstol (1 pA) and reltol are as large as the current change
being measured (0.45 V / 3 Gohm = 150 pA across the range, 3 pA per 10 mV step).
Fix: the bench takes rout from a 1 mHz small-signal ac analysis at each OUT point (no
differencing), and the operating points run with reltol=1e-5, abstol=1e-14.
