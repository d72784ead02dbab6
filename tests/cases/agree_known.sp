agree period, known answer: pulses every 30 us
* expect period_100u_ns 30000
* A pulse train from 1 us, 100 ns wide, period 30 us (the first 0.35 us skipped): pulses 2 to
* 4 rise at 31 and 91 us, a mean period of 30 us. Taken from pulses 1 to 4 or 2 to 3 of a train
* with a long first period it would differ (agree_first.sp).
vp pulse 0 pulse(0 1.2 1u 1n 1n 100n 30u)
rp pulse 0 1k
.control
set vdd = 1.2
tran 10n 100u 0 50n
.endc
.include ../../benches/model/period.ctl
.end
