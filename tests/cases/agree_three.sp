agree period, missing pulses: three pulses only
* expect fail
vp pulse 0 pulse(0 1.2 1u 1n 1n 100n 30u)
rp pulse 0 1k
.control
set vdd = 1.2
tran 10n 80u 0 50n
.endc
.include ../../benches/model/period.ctl
.end
