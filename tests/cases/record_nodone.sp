calrec measurement, missing input: DONE never rises, which must fail
* expect fail
* As record_known.sp with DONE held low.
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
vpin pin 0 0
vdn done 0 0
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
