* Stand-in for benches/trim.inc: levels from sources, a 2 pF capacitor, a core whose output is
* ioff + (32 - code) nA + gs (OUT - 0.52 V), code read from the fixture's six inverter inputs
* (high = bit 0).
.subckt known_integ tvref
vr vrst 0 0.37
vf tvref 0 0.67
.ends
vtdd  tdd 0 1.2
xti   tvref known_integ
ctc   tvint 0 2p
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
btc   0 tout i = ioff + 1n*(32 - ((1-v(tb0)/1.2) + 2*(1-v(tb1)/1.2) + 4*(1-v(tb2)/1.2) + 8*(1-v(tb3)/1.2) + 16*(1-v(tb4)/1.2) + 32*(1-v(tb5)/1.2))) + gs*(v(tout) - 0.52)
btm   tm 0 v = 0.5*(v(tvref) + v(xti.vrst))
vtm   tout tm 0
