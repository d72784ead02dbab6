* startup measurement: shared by benches/startup.sp and its tests (tests/cases/startup_*.sp).
* The deck runs its transient in a .control section before this one. Expects the vector
* vsupply (.csparam), the nodes hold and pulse, HOLD falling after 0.5 ms and a pulse after it.
.control
let vh = vsupply/2
meas tran m_th when v(hold)=$&vh fall=1 td=0.5m
meas tran m_tp when v(pulse)=$&vh rise=1 td=$&m_th
let first_pulse_us = (m_tp - m_th)*1e6
echo "first_pulse_us = $&first_pulse_us"
.endc
