dac_mm measurement, worst step: the bit 3 step is the larger one
* expect lsb_na 0.942857
* expect dnl_31_32_lsb 0.484848
* expect dnl_worst_lsb 1
* expect monotonic 0
* Bit 3 is 1 nA short (no 7 -> 8 step at all: DNL -1, not monotonic), bit 4 1 nA short, bit 5 1.6 nA
* short (the carry about 0.4 LSB high): the worst |DNL| is a negative one, at 7 -> 8.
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
b3 out 0 i = 7n * (1 - v(s3) / 1.2)
b4 out 0 i = 15n * (1 - v(s4) / 1.2)
b5 out 0 i = 30.4n * (1 - v(s5) / 1.2)
.include ../../benches/meas/dac_mm.ctl
.end
