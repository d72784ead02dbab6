* Model agreement: the whole front end on transistors at 100 uA and the calibrated code
* Deck: fixture.inc, core.inc, code.inc; its first .control block sets vdd, vstart (VINT when
* released at 0.3 us), tstop and tmax. Prints the mean period over pulses 2 to 4; writes the
* waveform (VINT, RST, PULSE, VREF) to agree_wave.dat for the datasheet's figure.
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
