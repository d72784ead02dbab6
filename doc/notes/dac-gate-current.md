# dac: gate current on VBN

Seen: with unit sinks of ten series W=0.3u L=10u (L = 100 um), the PB current (8.27 nA) did not
reach the NB diode: NB carried 7.94 nA. The LSB fell 4 % and, with the source then a copy of the
PMOS reference, code 32 read +1.42 nA at tt and +0.67 to +2.66 nA over corners (one side of the
+-8 mV reach lost).

Cause: gate current. In weak inversion the inversion charge of a unit grows as I L^2, and the
model's gate-to-channel current with it; 71 units on VBN drew about 0.33 nA. Each segment of a
stack showed it: the current grew by 0.3 pA per segment from drain to source.

Fix: (a) the source is now taken from VBN itself (NC: four units at the sinks' drain level into
the PMOS diode P2, source = 8 x P2), so source and sinks share any loss on VBN: code 32 is within
0.15 LSB of zero at tt and at the corners tried; (b) units of L = 60 um (six series W=0.5u
L=10u) cut the charge by about 3: LSB 1.015 nA at tt (-2.4 % from 1.04).
