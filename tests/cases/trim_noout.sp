trim search, missing input: no ammeter on the core's output
* expect fail
.param trim=1 c0=0 c1=0 c2=0 c3=0 c4=0 c5=0
vtdd  tdd 0 1.2
vr    tvref 0 0.67
vtc   tvint 0 dc 0.5 ac 1
ctc   tvint 0 2p
.include ../../benches/meas/trim.ctl
.end
