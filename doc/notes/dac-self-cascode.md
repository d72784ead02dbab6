# dac: self-cascode level collapsed

Seen: after adding the self-cascode level generators, VM read 0.9 mV and VDD - ZR 0.7 mV; the
sinks and the source starved (LSB 0.43 nA, source 22 nA at tt).

Cause: the ratio was inverted. In weak inversion the common-gate pair gives
VM = UT ln(1 + S_top / S_bottom): the top (saturated) device must be the wide one. The draft had a
bottom device 40 times wider than the top.

Fix: bottom = one unit sink (W/L = 1/120), top W=5u L=10u (W/L = 1/2), both in L = 10 um
segments so their VT agree; VM = 0.146 V at tt. Same for the PMOS side (top W=2u L=10u, bottom
five series W=0.15u L=10u).
