* comp_mm measurement: shared by benches/comp_mm.sp and its tests (tests/cases/comp_mm_*.sp).
* The deck runs its transient in a .control section before this one. Expects the vector vsupply
* (.csparam) and the nodes vin (slow ramp), vref, rst and xi.vrst (the static reset level), the
* ramp starting at 2 us: an edge of rst before it (power-up) is not a threshold.
* Prints vth_hi and vth_lo (VIN when RST rises, then falls, through VDD/2), vth_off_mv (VTH+ less
* VREF), hyst_mv and vth_lo_vrst_mv (VTH- less VRST, averaged over the ramp).
.control
let vh = vsupply/2
meas tran m_tup when v(rst)=$&vh rise=1 td=2u
meas tran m_hi find v(vin) at=$&m_tup
meas tran m_rf find v(vref) at=$&m_tup
meas tran m_tdn when v(rst)=$&vh fall=1 td=$&m_tup
meas tran m_lo find v(vin) at=$&m_tdn
meas tran m_vrst avg v(xi.vrst) from=2u to=$&m_tdn
let vth_hi = m_hi
let vth_lo = m_lo
let vth_off_mv = (m_hi - m_rf)*1e3
let hyst_mv = (m_hi - m_lo)*1e3
let vth_lo_vrst_mv = (m_lo - m_vrst)*1e3
echo "vth_hi = $&vth_hi"
echo "vth_lo = $&vth_lo"
echo "vth_off_mv = $&vth_off_mv"
echo "hyst_mv = $&hyst_mv"
echo "vth_lo_vrst_mv = $&vth_lo_vrst_mv"
.endc
