gm measurement, known answer: 4 uS, 10 % compression at 50 mV, 10 uA sweep step
* expect gm_us 3.996
* expect gm50_dev_pct -9.91
* expect ioff_na -3
* expect idd_ua 2
* g1 = 4 uS, g(Vin) = g1 (1 - Vin/0.5 V): 3.996 uS at 0.5 mV, 3.6 uS at 50 mV, -9.91 % against
* it; a swapped pair of points or the deviation taken against g50 misses both.
.param ioff=-3n g1=4u
.include gm_fixture.inc
.control
dc iload 0 1.1m 10u
.endc
.include ../../benches/meas/gm.ctl
.end
