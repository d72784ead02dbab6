trim search, garbled input: no integrator capacitance
* expect fail
* The AC source sees no capacitor, so the threshold is zero: the search must stop.
.param trim=1 c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 ioff=-5.5n
.subckt known_integ tvref
vr vrst 0 0.37
vf tvref 0 0.67
.ends
vtdd  tdd 0 1.2
xti   tvref known_integ
vtc   tvint 0 dc 0.5 ac 1
etb0  tb0 0 tdd 0 1
etb1  tb1 0 tdd 0 1
etb2  tb2 0 tdd 0 1
etb3  tb3 0 tdd 0 1
etb4  tb4 0 tdd 0 1
etb5  tb5 0 tdd 0 1
rb0   tb0 0 1meg
rb1   tb1 0 1meg
rb2   tb2 0 1meg
rb3   tb3 0 1meg
rb4   tb4 0 1meg
rb5   tb5 0 1meg
btc   0 tout i = ioff + 1n*(32 - ((1-v(tb0)/1.2) + 2*(1-v(tb1)/1.2) + 4*(1-v(tb2)/1.2) + 8*(1-v(tb3)/1.2) + 16*(1-v(tb4)/1.2) + 32*(1-v(tb5)/1.2)))
btm   tm 0 v = 0.5*(v(tvref) + v(xti.vrst))
vtm   tout tm 0
.include ../../benches/meas/trim.ctl
.end
