dac_mm measurement, the measured carry where the bits do not add
* expect lsb_na 1
* expect dnl_31_32_lsb -0.2
* expect dnl_worst_lsb 0.2
* expect monotonic 1
* expect superpos_lsb -0.2
* Ideal bits, but 0.2 nA more is sunk while bits 0 to 4 are all on (code 31): the carry is measured
* at 0.8 LSB, not the bits' sum of 1 LSB, and the worst step is that carry.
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
b5 out 0 i = 32n * (1 - v(s5) / 1.2)
bx out 0 i = 0.2n * (1 - v(s0)/1.2) * (1 - v(s1)/1.2) * (1 - v(s2)/1.2) * (1 - v(s3)/1.2) * (1 - v(s4)/1.2) * (v(s5)/1.2)
.include ../../benches/meas/dac_mm.ctl
.end
