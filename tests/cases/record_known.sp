calrec measurement, known answer: windows 3 0 1 2 0 1 give code 45, one back 44; residual 2 nA
* expect n_b5 3
* expect n_b4 0
* expect n_b3 1
* expect n_b2 2
* expect n_b1 0
* expect n_b0 1
* expect code_counts 44
* expect rec_code 44
* expect code_match 1
* expect rec_err 0
* expect done_ms 2.5
* expect short_fall_ms 2.5
* expect hold_pulses 1
* expect pin_pulses 2
* expect w5_ms 1.1
* expect settle_ms_igm 0.35
* expect settle_ms_vbn 0.8872
* expect settle_ms_vp2 0.55
* expect set5_ms 1.05
* expect bias_margin_ms 0.1633
* expect dev_vbn_mv 3.121
* expect c_pf 2
* expect rec_ires_na 2
* HOLD high from the start, windows [1.1, 1.2] ms and every 0.2 ms after, released at DONE
* (2.5 ms); a PULSE at 0.5 ms with HOLD high. D = 101100. VINT held at 0.4 V until DONE, then
* rises 1 V/ms (2 nA into 2 pF); the 4 nA step at 3 ms makes it 3 V/ms. VREF 0.7 V, mid-ramp
* 0.55 V. D5 rises at 1.05 ms; s_vbn settles last before it (0.887 ms), is kicked 4 mV at
* 1.06 ms and is 3.12 mV above its final value when the bit-5 window opens. The pin pulses at
* 0.7 and 1.9 ms, before DONE, and at 2.6 ms, after it.
.csparam vsupply=1.2
.csparam trst=50u
.csparam ttest=3m
.csparam itest=4n
vh hold 0 pwl(0 1.2 1.1m 1.2 1.1001m 0 1.2m 0 1.2001m 1.2 1.3m 1.2 1.3001m 0 1.4m 0 1.4001m 1.2
+ 1.5m 1.2 1.5001m 0 1.6m 0 1.6001m 1.2 1.7m 1.2 1.7001m 0 1.8m 0 1.8001m 1.2
+ 1.9m 1.2 1.9001m 0 2.0m 0 2.0001m 1.2 2.1m 1.2 2.1001m 0 2.2m 0 2.2001m 1.2 2.5m 1.2 2.5001m 0)
vp pulse 0 pwl(0 0 0.5m 0 0.5001m 1.2 0.502m 1.2 0.5021m 0
+ 1.12m 0 1.1201m 1.2 1.122m 1.2 1.1221m 0 1.14m 0 1.1401m 1.2 1.142m 1.2 1.1421m 0
+ 1.16m 0 1.1601m 1.2 1.162m 1.2 1.1621m 0 1.55m 0 1.5501m 1.2 1.552m 1.2 1.5521m 0
+ 1.72m 0 1.7201m 1.2 1.722m 1.2 1.7221m 0 1.75m 0 1.7501m 1.2 1.752m 1.2 1.7521m 0
+ 2.15m 0 2.1501m 1.2 2.152m 1.2 2.1521m 0)
vd5 d5 0 pwl(0 0 1.05m 0 1.0501m 1.2)
vd4 d4 0 0
vd3 d3 0 1.2
vd2 d2 0 1.2
vd1 d1 0 0
vd0 d0 0 0
vs short 0 pwl(0 1.2 2.5m 1.2 2.5001m 0)
vpin pin 0 pwl(0 0 0.7m 0 0.7001m 1.2 0.702m 1.2 0.7021m 0 1.9m 0 1.9001m 1.2 1.902m 1.2 1.9021m 0
+ 2.6m 0 2.6001m 1.2 2.602m 1.2 2.6021m 0)
vdn done 0 pwl(0 0 2.5m 0 2.5001m 1.2)
ver err 0 0
vi vi 0 pwl(0 0.4 2.5m 0.4 2.85m 0.75 2.8501m 0.4 3.0m 0.549 3.067m 0.75 3.0671m 0.4 3.2m 0.799)
vr vr 0 0.7
vg sg 0 pwl(0 0.3 0.2m 0.45 0.5m 0.4506)
vb sb 0 pwl(0 0 0.8m 0.25 0.9m 0.2508 1.06m 0.2509 1.0601m 0.2549 1.26m 0.251)
vq sq 0 pwl(0 1.2 0.5m 0.7 0.6m 0.6994)
.control
tran 1u 3.2m 0 1u
let vint = v(vi)
let vref = v(vr)
let s_igm = v(sg)
let s_vbn = v(sb)
let s_vp2 = v(sq)
.endc
.include ../../benches/record/calrec.ctl
.end
