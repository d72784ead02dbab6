core_mm: core offset, DAC step and reach at mid-ramp
.csparam vsupply={vdd}
vdd   vdd 0 {vdd}
ibg   0 igmsrc 50n
rbg   igmsrc 0 1g
vmg   igmsrc igm 0
* inputs: shunt with no load
vinp  vdd inp 0
rsh   inp inn 50
iload inn 0 0
* SHORT and code: D = NOT vc
vsh   sh 0 0
vc0   c0 0 {vdd}
vc1   c1 0 {vdd}
vc2   c2 0 {vdd}
vc3   c3 0 {vdd}
vc4   c4 0 {vdd}
vc5   c5 0 0
xis   short sh vdd 0 sg13g2_inv_1
xi0   d0 c0 vdd 0 sg13g2_inv_1
xi1   d1 c1 vdd 0 sg13g2_inv_1
xi2   d2 c2 vdd 0 sg13g2_inv_1
xi3   d3 c3 vdd 0 sg13g2_inv_1
xi4   d4 c4 vdd 0 sg13g2_inv_1
xi5   d5 c5 vdd 0 sg13g2_inv_1
* mid-ramp: mean of static VRST 0.37 V and VREF 0.67 V at tt
vout  out 0 0.52
xdut  vdd 0 inp inn short d0 d1 d2 d3 d4 d5 out igm tomeli_core
.include $ROOT/benches/meas/core_mm.ctl
.end
