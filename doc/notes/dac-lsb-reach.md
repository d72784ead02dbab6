# dac: LSB short of the reach at ss and tt

Seen: the mismatch bench (benches/dac_mm.sp, nominal, schematic) with MA of six W=1u L=8u gave
LSB 0.995 nA at tt and 0.946 nA at slow (`signoff sim signoff/tomeli.toml dac_mm --corner tt`,
`--corner slow`), 1.092 nA at fast. With the Gm of the gm bench (3.91 / 3.98 / 3.56 uS) the
reach of 31 LSB was 7.9 / 7.4 / 9.5 mV against 8 mV.

Cause: the LSB is IGM / 48 by geometry only in weak inversion with no loss; the units' gate
current on VBN (doc/notes/dac-gate-current.md), the bench's 1 Gohm beside IGM and the
reference diode's moderate inversion at ss take 4 to 9 % off it, while the Gm moves little over
corners.

Fix: MA widened to W=1.1u (the same L=8u as the reference diode): LSB +10 %, nominal 1.098 /
1.063 nA at tt / slow, reach 8.7 / 8.3 mV. The upper side stays under the 1.3 nA of the residual
window.
