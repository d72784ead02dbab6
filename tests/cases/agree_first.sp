agree period, known answer: a long first period is left out
* expect period_100u_ns 20000
* Pulses at 1, 41, 61, 81 and 101 us (the first period 40 us, then 20 us): pulses 2 to 4 give
* 20 us; pulses 1 to 3 would give 30 us, 1 to 4 26.7 us.
vp pulse 0 pwl(0 0 1u 0 1.001u 1.2 1.1u 1.2 1.101u 0 41u 0 41.001u 1.2 41.1u 1.2 41.101u 0 61u 0 61.001u 1.2 61.1u 1.2 61.101u 0 81u 0 81.001u 1.2 81.1u 1.2 81.101u 0 101u 0 101.001u 1.2 101.1u 1.2 101.101u 0)
rp pulse 0 1k
.control
set vdd = 1.2
tran 10n 110u 0 50n
.endc
.include ../../benches/model/period.ctl
.end
