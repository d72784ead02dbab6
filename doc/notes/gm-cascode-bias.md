# tomeli_gm: PMOS output cascode left no room at the top of the VINT band

Seen: in the first cut the PMOS cascode source Q1 sat at 0.758 V with OUT at 0.5 V: the
cascode would have had no VDS left at OUT = 0.75 V, the top of the integrator's band.

Cause: the replica stack that makes VCP ran the cascode replica (0.5u/5u at 25 nA) at 2.5
times the real cascode's current density and the mirror replica at its density, so VCP came
out 0.32 V: the mirror got its full diode VSG (0.44 V) and the cascode the rest.

Fix: both replicas at lower density (2u/10u and 2u/1u at 25 nA): VCP 0.49 V, Q1 0.905 V, so
the mirror keeps 0.29 V (saturated, moderate inversion) and the cascode saturates up to OUT
of about 0.78 V. The same pass moved the NMOS cascode bias (VCN from two stacked replicas,
0.5u/8u over 0.5u/10u) so that OUT works down to about 0.33 V.
