# tomeli_bias: copies 2% sigma, and 3% high at the fast corner

Seen: bias_mm over 30 samples (`signoff sim signoff/tomeli.toml bias_mm --corner tt,slow,fast
--samples 30`): copy sigma 2.05 to 2.29% at every corner against 2% at 3 sigma, and at fast every
copy 2.8 to 3.6% high before mismatch.

Cause: the NMOS units (4u/10u) sat at VGS = 0.15 V at tt and 0.09 V at fast: deep weak inversion,
where the current error is sigma(VT) times gm/ID of about 28 /V. The reference diode's VDS equals
that VGS, 3 UT at 70 C, so the reference was out of saturation while the copies sat 17 mV higher.

Fix: self-cascode mirrors (bottom unit and a wide 1 um cascode on one gate line; the cascode's lower
VGS leaves the unit 0.2 V of VDS at every corner), with units of 2u x 80u (NMOS, eight series
devices) and 2u x 40u (PMOS, four): gm/ID falls to about 16 and sigma(VT) halves. ILVL now meets
2% at 3 sigma at every corner; IGM and ICMP reach 2.7 to 2.9% (doc/attempts/bias_copies-*.md).
Longer PMOS units draw gate current from their gate line, which the reference branch supplies:
with 2u x 40u the PMOS copies read 0.2 to 0.8% low, with 2u x 80u 1.5% low.
