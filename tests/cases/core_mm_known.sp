core_mm measurement, known answer: positive offset, the upper end of the reach is nearer
* expect ioff_na 5
* expect gm_us 4
* expect lsb_na 1.2
* expect ioff_mv 1.25
* expect drift_na 0.3
* expect margin_lsb 27.0833
* A behavioural core at 27 C: 5 nA at code 32, +0.03 nA per C, 4 uS while SHORT is low,
* 1.2 nA per code step (code rises, current falls). Margin: 31 - (5 - 0.3)/1.2.
.csparam vsupply=1.2
vdd   vdd 0 1.2
ibg   0 igmsrc 50n
rbg   igmsrc 0 1g
vinp  vdd inp 0
rsh   inp inn 50
iload inn 0 0
vsh   sh 0 0
vc0   c0 0 1.2
vc1   c1 0 1.2
vc2   c2 0 1.2
vc3   c3 0 1.2
vc4   c4 0 1.2
vc5   c5 0 0
vout  out 0 0.52
.param ioff=5n drift=0.03n gm=4u lsb=1.2n
bcore 0 out i = ioff + drift*(temper - 27) + (v(sh) > 0.6 ? gm*(v(inp) - v(inn)) : 0)
+ + lsb*(32 - ((v(c0) < 0.6 ? 1 : 0) + (v(c1) < 0.6 ? 2 : 0) + (v(c2) < 0.6 ? 4 : 0)
+ + (v(c3) < 0.6 ? 8 : 0) + (v(c4) < 0.6 ? 16 : 0) + (v(c5) < 0.6 ? 32 : 0)))
.include ../../benches/meas/core_mm.ctl
.end
