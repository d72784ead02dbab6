* Stand-in for the core in benches/gm.sp: output current ioff + g1 Vin (1 - Vin / 0.5 V), Vin
* the 50 ohm shunt's drop, and 2 uA from the supply
.options reltol=1e-7 abstol=1e-16
vdd   vdd 0 1.2
vsup  vdd vcore 0
rsup  vcore 0 600k
rsh   vdd inn 50
iload inn 0 0
vout  out 0 0.5
bgm   out 0 i = -(ioff + g1*(v(vdd) - v(inn))*(1 - (v(vdd) - v(inn))/0.5))
