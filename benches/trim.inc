* Calibration search fixture
* Included by the whole-circuit decks under .if (trim == 1); benches/meas/trim.ctl searches the
* code on it, then removes it (alterparam trim=0, reset) before the deck's transient.
* twin bias tree and levels, constant supply
vtdd  tdd 0 {vdd}
itb   tdd tib 100n
rtb   tdd tib 1g
xtb   tdd 0 tib tigm tilvl ticmp tomeli_bias
xtcm  ticmp ticmp 0 0 sg13_lv_nmos w=1u l=8u
vtlo  tlo 0 0
xti   tdd 0 tvint tlo tilvl tvref tomeli_integ
* integrator capacitance: AC on the twin's VINT
vtc   tvint 0 dc 0.5 ac 1
* twin core, SHORT high, code from the E gains below
xtsh  tshort 0 tdd 0 sg13g2_inv_1
etb0  tb0 0 tdd 0 1
etb1  tb1 0 tdd 0 1
etb2  tb2 0 tdd 0 1
etb3  tb3 0 tdd 0 1
etb4  tb4 0 tdd 0 1
etb5  tb5 0 tdd 0 1
xtd0  td0 tb0 tdd 0 sg13g2_inv_1
xtd1  td1 tb1 tdd 0 sg13g2_inv_1
xtd2  td2 tb2 tdd 0 sg13g2_inv_1
xtd3  td3 tb3 tdd 0 sg13g2_inv_1
xtd4  td4 tb4 tdd 0 sg13g2_inv_1
xtd5  td5 tb5 tdd 0 sg13g2_inv_1
xtc   tdd 0 tdd tdd tshort td0 td1 td2 td3 td4 td5 tout tigm tomeli_core
* OUT held at mid-ramp, the mean of the static VRST and VREF
btm   tm 0 v = 0.5*(v(tvref) + v(xti.vrst))
vtm   tout tm 0
.save v(tvref) v(xti.vrst) v(tout) i(vtc) i(vtm)
