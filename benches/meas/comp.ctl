* comp measurement: shared by benches/comp.sp and its tests (tests/cases/comp_*.sp).
* The deck runs its transient in a .control section before this one. Expects the vector
* vsupply (.csparam), the nodes vin2 and rst2 (slow-ramp comparator), pulse, xdut.vint and
* xdut.rst (the front end at 1 mA), at least 5 pulses, and the slow ramp starting at 20 us.
.control
let vh = vsupply/2
* the slow ramp starts at 20 us: an edge of rst2 before it (power-up) is not a threshold
meas tran m_tup when v(rst2)=$&vh rise=1 td=20u
meas tran m_hi find v(vin2) at=$&m_tup
meas tran m_lo find v(vin2) when v(rst2)=$&vh fall=1 td=$&m_tup
meas tran m_t4 when v(pulse)=$&vh rise=4
meas tran m_t5 when v(pulse)=$&vh rise=5
let ta = (m_t4 + m_t5)/2
meas tran m_tc when v(xdut.vint)=$&m_hi rise=1 td=$&ta
meas tran m_tr when v(xdut.rst)=$&vh rise=1 td=$&ta
let vth_hi = m_hi
let vth_lo = m_lo
let delay_ns = (m_tr - m_tc)*1e9
echo "vth_hi = $&vth_hi"
echo "vth_lo = $&vth_lo"
echo "delay_ns = $&delay_ns"
.endc
