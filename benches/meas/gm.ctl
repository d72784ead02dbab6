* gm measurement: shared by benches/gm.sp and its tests (tests/cases/gm_*.sp)
* Expects a dc sweep of the load iload from 0 to at least 1 mA (50 ohm shunt: 0 to 50 mV at the
* core's input), the core's output current i(vout) and its supply i(vsup). Every figure is read
* at a load (linear between the sweep's points), so it does not depend on the sweep's step:
* gm_us         (I(10 uA) - I(0)) / 0.5 mV, small-signal
* gm50_dev_pct  ((I(1 mA) - I(0)) / 50 mV) / gm - 1, in %
* ioff_na       I(0);  idd_ua  the core's supply at zero load
.control
meas dc n0 find i(vout) at=0
meas dc n1 find i(vout) at=10u
meas dc n50 find i(vout) at=1m
meas dc nsup find i(vsup) at=0
let gm_us = (n1 - n0)/0.0005*1e6
let g50_us = (n50 - n0)/0.05*1e6
let gm50_dev_pct = (g50_us/gm_us - 1)*100
let ioff_na = n0*1e9
let idd_ua = nsup*1e6
echo "gm_us = $&gm_us"
echo "gm50_dev_pct = $&gm50_dev_pct"
echo "ioff_na = $&ioff_na"
echo "idd_ua = $&idd_ua"
.endc
