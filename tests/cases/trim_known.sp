trim search, known answer: offset -5.5 nA, LSB 1 nA
* expect code 25
* expect ires_na 1.5
* expect thr_na 0.29789
* expect cal_err 0
* A core stand-in pushes (26.5 - code) nA into OUT; C = 2 pF and dV = 0.3 V give a threshold of
* 0.298 nA: the search keeps 16, 8, 2 (code 26 leaves 0.5 nA) and steps back to 25 (1.5 nA).
* A swapped sign of the residual ends at 63 or 0; a threshold taken as 0 ends at 26.
.param trim=1 c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 gs=0 ioff=-5.5n
.include trim_fixture.inc
.include ../../benches/meas/trim.ctl
.end
