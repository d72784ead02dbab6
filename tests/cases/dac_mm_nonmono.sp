dac_mm measurement, a step that goes the wrong way
* expect dnl_31_32_lsb -2.03279
* expect monotonic 0
* Bit 5 sinks 30 nA against 31 nA for bits 0..4 together: the 31 -> 32 step raises the
* current, so monotonic is 0.
.csparam vsupply=1.2
vout out 0 0.52
isrc 0 out 32n
vw1 s0 0 0
vw2 s1 0 0
vw4 s2 0 0
vw8 s3 0 0
vw16 s4 0 0
vw32 s5 0 0
b0 out 0 i = 1n * (1 - v(s0) / 1.2)
b1 out 0 i = 2n * (1 - v(s1) / 1.2)
b2 out 0 i = 4n * (1 - v(s2) / 1.2)
b3 out 0 i = 8n * (1 - v(s3) / 1.2)
b4 out 0 i = 16n * (1 - v(s4) / 1.2)
b5 out 0 i = 30n * (1 - v(s5) / 1.2)
.include ../../benches/meas/dac_mm.ctl
.end
