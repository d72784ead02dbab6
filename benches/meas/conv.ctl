* conv measurement: shared by benches/conv.sp and its tests (tests/cases/conv_*.sp).
* The deck runs its transient in a .control section before this one. Expects the vectors
* iload_a and vsupply (.csparam), the nodes pulse, xdut.rst, xdut.vint and xtwin.vrst (a twin
* integrator whose level is undisturbed: the static VRST), the
* ammeters vam (macro supply) and vab (bias input), and the vector npul: 10 measures the
* period from PULSE's 2nd to 10th rise, 5 from the 1st to the 5th (the low loads, where each
* period is long; the first ramp starts from the held level as every later one does).
* A missing pulse, node, ammeter or npul stops it with an ngspice error (no figure is printed).
.control
let vh = vsupply/2
if npul = 10
  let ra = 2
  let rm = 4
else
  if npul = 5
    let ra = 1
    let rm = 2
  else
    echo "Error: conv: npul is $&npul, not 5 or 10"
    quit 1
  end
end
let rb = npul
let rn = rm + 1
meas tran m_ta when v(pulse)=$&vh rise=$&ra
meas tran m_tm when v(pulse)=$&vh rise=$&rm
meas tran m_tn when v(pulse)=$&vh rise=$&rn
meas tran m_tb when v(pulse)=$&vh rise=$&rb
let per = (m_tb - m_ta)/(rb - ra)
let ta = (m_tm + m_tn)/2
meas tran m_rw trig v(xdut.rst) val=$&vh rise=1 td=$&ta targ v(xdut.rst) val=$&vh fall=1 td=$&ta
meas tran m_tf when v(xdut.rst)=$&vh fall=1 td=$&ta
meas tran m_vo find v(xdut.vint) at=$&m_tf
let tq1 = m_tf + 0.4*per
let tq2 = m_tf + 0.9*per
meas tran m_vrst avg v(xtwin.vrst) from=$&tq1 to=$&tq2
meas tran m_iam avg i(vam) from=$&m_ta to=$&m_tb
meas tran m_iab avg i(vab) from=$&m_ta to=$&m_tb
let q_nc = iload_a*per*1e9
let f_hz = 1/per
let isupply_ua = (m_iam + m_iab)*1e6
let reset_ns = m_rw*1e9
let vopen_mv = (m_vo - m_vrst)*1e3
let vrst_v = m_vrst
echo "q_nc = $&q_nc"
echo "f_hz = $&f_hz"
echo "isupply_ua = $&isupply_ua"
echo "reset_ns = $&reset_ns"
echo "vopen_mv = $&vopen_mv"
echo "vrst_v = $&vrst_v"
* pulses: rising crossings of VDD/2 on PULSE over the whole run
let pv = v(pulse)
let np = length(pv)
let k = 1
let pulses = 0
while k < np
  if pv[k] > vh
    if pv[k-1] <= vh
      let pulses = pulses + 1
    end
  end
  let k = k + 1
end
echo "pulses = $&pulses"
.endc
