dac_mm measurement, no source for bit 5
* expect fail
* The code source of bit 5 (vw32) is missing: the measurement must stop with an error, not
* print a DAC of five bits.
.csparam vsupply=1.2
vout out 0 0.52
isrc 0 out 32n
vw1 s0 0 0
vw2 s1 0 0
vw4 s2 0 0
vw8 s3 0 0
vw16 s4 0 0
b0 out 0 i = 1n * (1 - v(s0) / 1.2)
b1 out 0 i = 2n * (1 - v(s1) / 1.2)
b2 out 0 i = 4n * (1 - v(s2) / 1.2)
b3 out 0 i = 8n * (1 - v(s3) / 1.2)
b4 out 0 i = 16n * (1 - v(s4) / 1.2)
.include ../../benches/meas/dac_mm.ctl
.end
