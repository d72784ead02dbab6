* Model levels and thresholds
.control
set numdgt = 10
option noopiter
let x = vsupply
set vdd = $&x
* 1. HOLD high, VINT free
alter rhold = 1e15
alter vhs dc = 0
op
let x = 1e30
let x = v(vref)
if x > 1e29
  echo "Error: model levels: no operating point"
  quit 1
end
set vref0 = $&x
echo "vref_v = $vref0"
let x = v(vint)
set vrsth = $&x
echo "vrst_hold_v = $vrsth"
* 2. transient, VINT held: HOLD falls at 0.1 us; the level settles for 6 us (VRST, leakage),
*    then a 20 mV/us ramp about VREF, up then down: the capacitance from the ramp's current
*    over its first microsecond (45 mV or more under VTH+), then VTH+ and VTH-. The delay on this ramp is part of VTH+ here,
*    and the transient's delay is taken from the same VTH+.
alter rhold = 1
let x = $vref0 - 0.08
set va = $&x
let x = $vref0 + 0.05
set vb = $&x
let x = $vref0 - 0.11
set vc = $&x
alter @vhold[pwl] = [ 0 $va 6u $va 12.5u $vb 20.5u $vc ]
tran 10n 20.5u 0 50n
meas tran m_vrst avg v(xi.vrst) from=5u to=6u
meas tran m_vref avg v(vref) from=5u to=6u
meas tran m_leak avg i(vhold) from=5u to=6u
meas tran m_ic avg i(vhold) from=6.3u to=7.3u
meas tran m_rmax max v(rst) from=2u to=7.3u
if m_rmax > $vdd/2
  echo "Error: model levels: RST high before the ramp reached the threshold"
  quit 1
end
let x = m_vrst
echo "vrst_v = $&x"
let x = m_vref
echo "vref_low_v = $&x"
let x = m_leak*1e12
echo "leak_pa = $&x"
let x = -(m_ic - m_leak)/20e3*1e12
echo "cfix_pf = $&x"
let vh = $vdd/2
meas tran m_tup when v(rst)=$&vh rise=1 td=6u
meas tran m_hi find v(vint) at=$&m_tup
meas tran m_rf find v(vref) at=$&m_tup
meas tran m_tdn when v(rst)=$&vh fall=1 td=$&m_tup
meas tran m_lo find v(vint) at=$&m_tdn
meas tran m_rf2 find v(vref) at=$&m_tdn
let x = (m_hi - m_rf)*1e3
echo "vth_hi_off_mv = $&x"
let x = (m_lo - m_rf2)*1e3
echo "vth_lo_off_mv = $&x"
.endc
