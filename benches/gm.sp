gm: the transconductor core in metering mode, DC transfer at OUT = 0.5 V
vdd   vdd 0 {vdd}
vsup  vdd vcore 0
ibg   0 igmsrc 50n
rbg   igmsrc 0 1g
vmg   igmsrc igm 0
* external shunt (not a kit part) and the load current
rsh   vdd inn 50
iload inn 0 0
* logic levels through kit inverters: SHORT = 0, D5 = 1 (code 32), D0..D4 = 0
xis   short vdd vdd 0 sg13g2_inv_1
xi5   d5 0 vdd 0 sg13g2_inv_1
xi0   d0 vdd vdd 0 sg13g2_inv_1
xi1   d1 vdd vdd 0 sg13g2_inv_1
xi2   d2 vdd vdd 0 sg13g2_inv_1
xi3   d3 vdd vdd 0 sg13g2_inv_1
xi4   d4 vdd vdd 0 sg13g2_inv_1
vout  out 0 0.5
xdut  vcore 0 vdd inn short d0 d1 d2 d3 d4 d5 out igm tomeli_core
.control
dc iload 0 1.1m 10u
.endc
.include $ROOT/benches/meas/gm.ctl
.end
