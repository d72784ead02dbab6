* comp measurement: shared by benches/comp.sp and its tests (tests/cases/comp_*.sp).
* The deck runs its transient in a .control section before this one. Expects the vector
* vsupply (.csparam); the nodes vin2, vref2 and rst2 of the slow-ramp comparator, whose ramp
* starts at 1 us (an edge of rst2 before it is power-up, not a threshold); and pulse, xdut.vint,
* xdut.vref and xdut.rst of the front end at 1 mA, with at least 2 pulses.
* vth_hi, vth_lo: VIN2 when RST2 rises, then falls, through VDD/2 (static VTH+, VTH-).
* delay_ns, on the second ramp: from VINT crossing its own static VTH+, i.e. VREF of the front
* end plus the slow-ramp comparator's VTH+ - VREF2 (VREF moves for about 20 us after HOLD
* falls), to RST rising through VDD/2.
* Stops with an error, printing nothing, unless 15 <= hyst_mv <= 60 and delay_ns > 0.
.control
let vh = vsupply/2
meas tran m_tup when v(rst2)=$&vh rise=1 td=1u
meas tran m_hi find v(vin2) at=$&m_tup
meas tran m_rf find v(vref2) at=$&m_tup
meas tran m_lo find v(vin2) when v(rst2)=$&vh fall=1 td=$&m_tup
meas tran m_t1 when v(pulse)=$&vh rise=1
meas tran m_t2 when v(pulse)=$&vh rise=2
let ta = (m_t1 + m_t2)/2
let vth1 = v(xdut.vint) - v(xdut.vref) - m_hi + m_rf
meas tran m_tc when vth1=0 rise=1 td=$&ta
meas tran m_tr when v(xdut.rst)=$&vh rise=1 td=$&ta
let vth_hi = m_hi
let vth_lo = m_lo
let hyst_mv = (m_hi - m_lo)*1e3
let delay_ns = (m_tr - m_tc)*1e9
if hyst_mv < 15
  echo "Error: comp measurement: hysteresis $&hyst_mv mV under 15 mV"
  quit 1
end
if hyst_mv > 60
  echo "Error: comp measurement: hysteresis $&hyst_mv mV over 60 mV"
  quit 1
end
if delay_ns <= 0
  echo "Error: comp measurement: delay $&delay_ns ns not positive"
  quit 1
end
echo "vth_hi = $&vth_hi"
echo "vth_lo = $&vth_lo"
echo "hyst_mv = $&hyst_mv"
echo "delay_ns = $&delay_ns"
.endc
