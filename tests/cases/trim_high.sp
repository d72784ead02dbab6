trim search, offset past the positive end: ERR at 63
* expect code 63
* expect ires_na 9
* expect thr_na 0.29789
* expect cal_err 1
* Every trial leaves (72 - code) nA above the threshold: all bits kept, no step back.
.param trim=1 c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 gs=0 ioff=40n
.include trim_fixture.inc
.include ../../benches/meas/trim.ctl
.end
