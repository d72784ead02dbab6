trim search, known answer: a code that fires after the window is dropped
* expect code 24
* expect ires_na 2.32
* expect thr_na 0.29789
* expect cal_err 0
* The stand-in pushes (26.32 - code) nA at mid-ramp and loses 1 nS along the ramp: code 26
* carries 0.32 nA at mid-ramp, over the 0.298 nA threshold, but 0.47 to 0.17 nA along the
* ramp take 2.03 ms, past the 2.014 ms window: dropped; code 25 fires, one back to 24. A
* decision on the current at mid-ramp ends at 25.
.param trim=1 c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 gs=-1n ioff=-5.68n
.include trim_fixture.inc
.include ../../benches/meas/trim.ctl
.end
