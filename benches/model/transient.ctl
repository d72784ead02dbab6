* Model 1 mA transient
* autostop ends the transient once RST has fallen to VDD/10 after the second reset, past every
* time that the measures below read
.meas tran tb_end when v(rst)='0.1*vdd' fall=2 td=0.35u
.control
set numdgt = 10
option noopiter
* 1. VREF with HOLD high and VINT free, as the levels deck's first analysis (same mismatch draws)
alter vhs dc = 0
alter rhold = 1e15
op
let x = v(vref)
echo "vref_check_v = $&x"
alter vhs dc = $vdd
* 2. 1 mA on the core, SHORT low: HOLD falls at 0.1 us, VINT released at 0.3 us from vstart,
*    two pulses
alter vsh dc = $vdd
alter iload dc = 1m
alter @vhold[pwl] = [ 0 $vstart 1 $vstart 2 $vstart 3 $vstart ]
set autostop
tran 1n $tstop 0 $tmax
unset autostop
let vh = $vdd/2
let vth1 = v(vint) - v(vref) - $offhi
meas tran m_r1 when v(rst)=$&vh rise=1 td=0.35u
meas tran m_f1 when v(rst)=$&vh fall=1 td=$&m_r1
meas tran m_vo1 find v(vint) at=$&m_f1
meas tran m_c2 when vth1=0 rise=1 td=$&m_f1
meas tran m_r2 when v(rst)=$&vh rise=1 td=$&m_f1
meas tran m_f2 when v(rst)=$&vh fall=1 td=$&m_r2
meas tran m_vo2 find v(vint) at=$&m_f2
let x = (m_vo1 - $vrst0)*1e3
echo "vopen1_mv = $&x"
let x = (m_vo2 - $vrst0)*1e3
echo "vopen2_mv = $&x"
let x = (m_r2 - m_c2)*1e9
echo "delay_ns = $&x"
let x = (m_f2 - m_r2)*1e9
echo "reset_ns = $&x"
let x = (m_f2 - m_f1)*1e9
echo "period_1m_ns = $&x"
.endc
