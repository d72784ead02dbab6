core_mm measurement, missing input: no resistor rbg to read the temperature from; must fail
* expect fail
.csparam vsupply=1.2
vdd   vdd 0 1.2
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
bcore 0 out i = 1n + (v(sh) > 0.6 ? 4u*(v(inp) - v(inn)) : 0) + 1n*(v(c0) > 0.6 ? 1 : 0)
.include ../../benches/meas/core_mm.ctl
.end
