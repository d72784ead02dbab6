trim search, known answer: a code that crosses zero below VTH+ never fires
* expect code 22
* expect ires_na 4.5
* expect thr_na 0.29789
* expect cal_err 0
* The stand-in pushes (26.5 - code) nA at mid-ramp (0.52 V) and loses 20 nS along the ramp
* (0.37 to 0.67 V): code 24 (2.5 nA at mid-ramp, 0.5 nA under zero at VTH+) stalls, code 23
* (6.5 to 0.5 nA, 0.26 ms) fires, so the search keeps 16, 4, 2, 1, ends at 23 and steps back
* to 22 (4.5 nA). A decision on the current at mid-ramp against the threshold ends at 25.
.param trim=1 c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 gs=-20n ioff=-5.5n
.include trim_fixture.inc
.include ../../benches/meas/trim.ctl
.end
