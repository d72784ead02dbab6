dac_mm measurement, known answer: bit 5 short by 0.6 nA
* expect lsb_na 0.990476
* expect bit0_na 1
* expect bit3_na 8
* expect bit5_na 31.4
* expect dnl_31_32_lsb -0.596154
* expect dnl_worst_lsb 0.596154
* expect monotonic 1
* expect i_code0_na 32
* expect i_code32_na 0.6
* expect i_code63_na -30.4
* expect superpos_lsb 0
* Ideal sinks of 1, 2, 4, 8, 16 and 31.4 nA against a 32 nA source: LSB = 62.4 / 63 nA, the
* 31 -> 32 step is 0.4 nA (DNL -0.596); a factor of 2, a swapped sign or the wrong code fails.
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
b5 out 0 i = 31.4n * (1 - v(s5) / 1.2)
.include ../../benches/meas/dac_mm.ctl
.end
