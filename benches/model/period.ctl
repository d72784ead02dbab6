* Model agreement period
* Reads the transient's v(pulse) (vdd the shell variable): the mean period of pulses 2 to 4,
* rising through VDD/2 after 0.35 us. Prints period_100u_ns; fewer than four pulses fail.
.control
let vh = $vdd/2
let m_t2 = -1
let m_t4 = -1
meas tran m_t2 when v(pulse)=$&vh rise=2 td=0.35u
meas tran m_t4 when v(pulse)=$&vh rise=4 td=0.35u
if m_t4 < 0
  echo "Error: agree: fewer than four pulses"
  quit 1
end
let x = (m_t4 - m_t2)/2*1e9
echo "period_100u_ns = $&x"
.endc
