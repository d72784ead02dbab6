# dac: LSB and zero at the fast, hot corner

Seen: first unit sink W=1u L=30u (VGS 0.12 V at tt). At ff, 70 C, 1.08 V: LSB 1.24 nA against
1.04 at tt, code 32 gave -6.4 nA instead of about 0, and LSB(60 nA)/LSB(40 nA) = 1.385.

Cause: the unit's VGS fell to 0.049 V (1.65 UT), so the diode NB (VDS = VGS) was out of
saturation (81 %) while the sinks, at the cascode level 0.088 V (3 UT), were at 95 %: the sinks
copied 20 % high, and more so at low IGM. The cascode level VM was a unit diode's VGS, so it fell
with VT too.

Fix: (a) unit sinks of lower W/L (now six series W=0.5u L=10u, VGS 0.16 V at tt); (b) VM from a
self-cascode in weak inversion, VM = UT ln(1 + (S2/S1)(1 + I2/I1)), about 5 UT at any VT, so the
sinks stay saturated and the cascodes keep 0.15 V at OUT = 0.3 V; (c) the fixed source is now
taken from VBN (NC, four units at the sinks' own drain level), so code 32 is zero whatever the
diode does.
