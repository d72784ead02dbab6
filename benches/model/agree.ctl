* Model agreement transient
.control
set numdgt = 10
alter rhold = 1e15
alter vsh dc = $vdd
alter iload dc = 100u
alter @vhold[pwl] = [ 0 $vstart 1 $vstart 2 $vstart 3 $vstart ]
tran 1n $tstop 0 $tmax
wrdata agree_wave.dat v(vint) v(rst) v(pulse) v(vref)
let vh = $vdd/2
meas tran m_t2 when v(pulse)=$&vh rise=2 td=0.35u
meas tran m_t4 when v(pulse)=$&vh rise=4 td=0.35u
let x = (m_t4 - m_t2)/2*1e9
echo "period_100u_ns = $&x"
.endc
