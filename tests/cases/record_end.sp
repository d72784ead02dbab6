calrec measurement, known answer: a pulse in every window ends at 63 with ERR; the bias settles late
* expect n_b5 1
* expect n_b0 1
* expect code_counts 63
* expect rec_code 63
* expect code_match 1
* expect rec_err 1
* expect hold_pulses 0
* expect settle_ms_igm 1.049
* expect settle_ms_vbn 0.24
* expect settle_ms_vp2 0.55
* expect bias_margin_ms 0
* expect dev_igm_mv -0.4
* expect c_pf 1.5
* expect rec_ires_na 3
* Windows as in record_known.sp, one pulse in each; D = 111111 (D5 from 1.05 ms), ERR high at
* DONE. s_igm settles last (the order of record_known.sp reversed), not before D5 rises: margin
* 0. VINT rises 2 V/ms after DONE (3 nA into 1.5 pF); the 3 nA step at 3 ms makes it 4 V/ms.
.csparam vsupply=1.2
.csparam trst=50u
.csparam ttest=3m
.csparam itest=3n
vh hold 0 pwl(0 1.2 1.1m 1.2 1.1001m 0 1.2m 0 1.2001m 1.2 1.3m 1.2 1.3001m 0 1.4m 0 1.4001m 1.2
+ 1.5m 1.2 1.5001m 0 1.6m 0 1.6001m 1.2 1.7m 1.2 1.7001m 0 1.8m 0 1.8001m 1.2
+ 1.9m 1.2 1.9001m 0 2.0m 0 2.0001m 1.2 2.1m 1.2 2.1001m 0 2.2m 0 2.2001m 1.2 2.5m 1.2 2.5001m 0)
vp pulse 0 pwl(0 0 1.15m 0 1.1501m 1.2 1.152m 1.2 1.1521m 0 1.35m 0 1.3501m 1.2 1.352m 1.2 1.3521m 0
+ 1.55m 0 1.5501m 1.2 1.552m 1.2 1.5521m 0 1.75m 0 1.7501m 1.2 1.752m 1.2 1.7521m 0
+ 1.95m 0 1.9501m 1.2 1.952m 1.2 1.9521m 0 2.15m 0 2.1501m 1.2 2.152m 1.2 2.1521m 0)
vd5 d5 0 pwl(0 0 1.05m 0 1.0501m 1.2)
vd4 d4 0 1.2
vd3 d3 0 1.2
vd2 d2 0 1.2
vd1 d1 0 1.2
vd0 d0 0 1.2
vs short 0 pwl(0 1.2 2.5m 1.2 2.5001m 0)
vpin pin 0 0
vdn done 0 pwl(0 0 2.5m 0 2.5001m 1.2)
ver err 0 pwl(0 0 2.5m 0 2.5001m 1.2)
vi vi 0 pwl(0 0.4 2.5m 0.4 2.675m 0.75 2.6751m 0.4 2.85m 0.75 2.8501m 0.4 3.0m 0.6998
+ 3.0125m 0.75 3.0126m 0.4 3.1001m 0.75 3.1002m 0.4 3.2m 0.7992)
vr vr 0 0.7
vg sg 0 pwl(0 0.3 1.0m 0.45 1.3m 0.4506)
vb sb 0 pwl(0 0 0.1m 0.25 0.3m 0.251)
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
