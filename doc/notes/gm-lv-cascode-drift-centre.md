# tomeli_gm: lv cascodes balanced at mid-ramp still missed rel_error at fast

Seen: with wide, long lv NMOS cascodes (XCN2 16u/4u, XCN1 24u/4u; doc/attempts/rel_error-3.md)
the block sweep at fast gave -3.8 nS and +0.03 nA of drift at mid-ramp, yet the model (fast, 30
samples, schematic) missed rel_error by one sample: 12.71 % at code 38, drift +0.59 nA.

Cause: the drift follows the calibrated code (about 0.07 nA a code, doc/notes/
gm-drift-dac-tempco.md), and the fit's error at 50 uA is not symmetric in it: over the 30 samples
it was about 3.2 % + 11.3 % per nA of drift, plus 2.8 % of noise and count on the same side. A
stage drift of zero puts the high codes' samples at the 12 % edge; the centre belongs near -0.28
nA.

Fix: XCN2 narrowed to 12u/4u (XCN1 24u/4u kept): Q5 sits 6 mV under Q4, the balance moves above
mid-ramp at fast and the stage's own drift there becomes -0.25 nA (block sweep). The model at
fast then gave drift -0.77 to +0.35 nA and err_pct 5.16 to 10.16 % (doc/attempts/rel_error-4.md).
