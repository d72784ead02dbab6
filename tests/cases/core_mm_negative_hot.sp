core_mm measurement, known answer at 70 C: negative offset, step inward to 60 C
* expect ioff_na -5.71
* expect gm_us 3.5
* expect lsb_na 0.9
* expect drift_na -0.2
* expect margin_lsb 24.3222
* Behavioural core: -4.85 nA at 27 C and -0.02 nA per C, so -5.71 nA at 70 C; 3.5 uS;
* 0.9 nA per step. Above 70.5 C it jumps by 100 nA, so a step outward to 80 C reads wrong.
* Margin 31 + (-5.71 - 0.3)/0.9 = 24.3222: the lower end is nearer.
.temp 70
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
.param ioff=-4.85n drift=-0.02n gm=3.5u lsb=0.9n
bcore 0 out i = ioff + drift*(temper - 27) + (temper > 70.5 ? 100n : 0)
+ + (v(sh) > 0.6 ? gm*(v(inp) - v(inn)) : 0)
+ + lsb*(32 - ((v(c0) < 0.6 ? 1 : 0) + (v(c1) < 0.6 ? 2 : 0) + (v(c2) < 0.6 ? 4 : 0)
+ + (v(c3) < 0.6 ? 8 : 0) + (v(c4) < 0.6 ? 16 : 0) + (v(c5) < 0.6 ? 32 : 0)))
.include ../../benches/meas/core_mm.ctl
.end
