* Model thresholds at another temperature
.control
option temp = $tr
alter rhold = 1
alter @vhold[pwl] = [ 0 $va 6u $va 12.5u $vb 20.5u $vc ]
tran 10n 13u 0 50n
meas tran m_vrst avg v(xi.vrst) from=5u to=6u
meas tran m_vref avg v(vref) from=5u to=6u
let vh = $vdd/2
meas tran m_tup when v(rst)=$&vh rise=1 td=6u
meas tran m_hi find v(vint) at=$&m_tup
meas tran m_rf find v(vref) at=$&m_tup
let x = (m_hi - m_rf)*1e3
echo "vth_hi_off_at_$tname = $&x"
let x = m_vref
echo "vref_at_$tname = $&x"
let x = m_vrst
echo "vrst_at_$tname = $&x"
.endc
