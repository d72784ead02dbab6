# dac: off-bit leakage

Seen: kit NMOS at VGS = 0 leak far more than "a few pA" (ngspice, tt, 27 C, VDS 0.3..0.5 V):
13.7 pA for W=1u L=0.13u, 155 pA for W=1u L=0.5u, 87 pA for W=1u L=10u (long devices have the
lower VT). A weak-inversion unit sink whose gate is pulled to VSS keeps about 1/30 of its current
(its on-VGS is only 0.12 to 0.2 V); a plain series switch of W=0.15u L=0.13u left 1.8 pA per bit,
two in series 0.8 pA per bit (about 5 pA at code 0, 45 pA at 70 C).

Cause: VGS = 0 is not off for these devices; any switch whose source sits at the sink's collapsed
drain (about 0 V) sees VGS = 0.

Fix: a T-switch below each bit's cascode: two series NMOS (gate D) with their midpoint pulled to
VDD by a PMOS (gate D) when the bit is off. The upper switch then has VGS = -V(Y), about -0.5 V,
and the lower one leaks only from VDD into the sink. The D inputs drive the gates directly (no
inverter). bench dac.sp prints ioff_pa = 0.13 pA at code 0 (27 C) and 0.53 pA at 70 C.
