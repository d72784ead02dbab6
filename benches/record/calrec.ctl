* Calibration record measurement: shared by benches/record/calrec.sp and its tests
* (tests/cases/record_*.sp). The deck runs its transient in a .control section before this one.
* Expects the vectors vsupply, trst (RST_N release), ttest and itest (a known current stepped
* into VINT at ttest, after DONE) from .csparam; the nodes hold, short, pulse, d0..d5, done, err at
* logic level, pin (the macro's PULSE pin, gated by DONE); the vectors vint, vref and the bias nodes s_igm, s_vbn, s_vp2. Seven HOLD falls
* after trst (six windows, then the release at DONE) and six rises.
* Prints: n_b5 .. n_b0    PULSE rises in each window (HOLD low), bit 5 first
*         code_counts     the code those counts give: a bit kept at one pulse or more, then one
*                         code back unless the search ended at 0 or 63
*         rec_code        the code on D5..D0 at the end;  code_match  1 when the two agree
*         rec_err         ERR at the end;  done_ms  DONE rising
*         short_fall_ms   SHORT falling, the only time after trst
*         hold_pulses     PULSE rises while HOLD is high, from the start to DONE
*         pin_pulses      rises of the macro's PULSE pin from the start to DONE (none expected)
*         w5_ms           bit-5 window start (HOLD's first fall after trst)
*         set5_ms         the first trial bit set (D5 rising after trst)
*         settle_ms_X     last time, up to 1 us before set5_ms, that bias node X was more than
*                         0.3 mV from its value at the end (about 1% of a weak-inversion current)
*         bias_margin_ms  set5_ms less the latest settle_ms (0 when a node has not settled)
*         dev_X_mv        node X at the bit-5 window start less its value at the end
*         c_pf            VINT's capacitance, itest over the change of VINT's slope at mid-ramp
*         rec_ires_na     net current into VINT at mid-ramp after DONE: c_pf x the slope before
*                         ttest; mid-ramp is the mean of VREF and VINT at DONE (VINT held at VRST)
.control
let vh = vsupply/2
let tt = time
let nt = length(tt)
let t1 = tt[1,nt-1]
* ---- HOLD edges after trst ----
let hb = v(hold) gt vh
let h1 = hb[1,nt-1]
let h0 = hb[0,nt-2]
let after = t1 gt trst
let nfall = mean((h0 gt h1)*after)*length(t1)
let nrise = mean((h1 gt h0)*after)*length(t1)
let nfall = floor(nfall + 0.5)
let nrise = floor(nrise + 0.5)
if nfall <> 7
  echo "Error: calrec: $&nfall HOLD falls after RST_N, expected 7 (six windows and DONE)"
  quit 1
end
if nrise <> 6
  echo "Error: calrec: $&nrise HOLD rises after RST_N, expected 6"
  quit 1
end
if vecmax(v(done)) < vh
  echo "Error: calrec: DONE never rises"
  quit 1
end
meas tran m_done when v(done)=$&vh rise=1
let done_ms = m_done*1e3
* ---- SHORT: high from reset to DONE, one fall ----
let sb = v(short) gt vh
let nshort = mean((sb[0,nt-2] gt sb[1,nt-1])*after)*length(t1)
let nshort = floor(nshort + 0.5)
if nshort <> 1
  echo "Error: calrec: $&nshort SHORT falls after RST_N, expected 1 (at DONE)"
  quit 1
end
meas tran m_sf when v(short)=$&vh fall=1 td=$&trst
let short_fall_ms = m_sf*1e3
* ---- PULSE rises ----
let pb = v(pulse) gt vh
let p1 = pb[1,nt-1]
let p0 = pb[0,nt-2]
let prise = p1 gt p0
let hold_pulses = mean(prise*h1*(t1 le m_done))*length(t1)
let hold_pulses = floor(hold_pulses + 0.5)
let qb = v(pin) gt vh
let qrise = qb[1,nt-1] gt qb[0,nt-2]
let pin_pulses = mean(qrise*(t1 le m_done))*length(t1)
let pin_pulses = floor(pin_pulses + 0.5)
* ---- windows: fall k to rise k ----
set code_s = 0
let k = 1
let bw = 32
while k <= 6
  meas tran m_wa when v(hold)=$&vh fall=$&k td=$&trst
  meas tran m_wb when v(hold)=$&vh rise=$&k td=$&trst
  if k = 1
    let w5 = m_wa
  end
  let nw = mean(prise*(t1 gt m_wa)*(t1 le m_wb))*length(t1)
  let nw = floor(nw + 0.5)
  let bit = 6 - k
  echo "n_b$&bit = $&nw"
  let code = $code_s
  if nw > 0
    let code = code + bw
  end
  set code_s = "$&code"
  let bw = bw/2
  let k = k + 1
end
let code_counts = $code_s
if code_counts > 0
  if code_counts < 63
    let code_counts = code_counts - 1
  end
end
* ---- outputs at the end ----
let rec_code = 0
let w = 1
let k = 0
while k <= 5
  let dk = v(d$&k)
  if dk[nt-1] > vh
    let rec_code = rec_code + w
  end
  let w = 2*w
  let k = k + 1
end
let code_match = code_counts eq rec_code
let ev = v(err)
let rec_err = ev[nt-1] gt vh
let w5_ms = w5*1e3
echo "code_counts = $&code_counts"
echo "rec_code = $&rec_code"
echo "code_match = $&code_match"
echo "rec_err = $&rec_err"
echo "done_ms = $&done_ms"
echo "short_fall_ms = $&short_fall_ms"
echo "hold_pulses = $&hold_pulses"
echo "pin_pulses = $&pin_pulses"
echo "w5_ms = $&w5_ms"
* ---- bias settling against the first trial bit and the bit-5 window (R4) ----
* reference: each node's value at the end; a code change kicks the DAC's gate lines, so the
* settling from power-up is judged before the first trial bit (D5 rising)
let db = v(d5) gt vh
let d5up = mean((db[1,nt-1] gt db[0,nt-2])*after*(t1 lt w5))*length(t1)
if d5up < 0.5
  echo "Error: calrec: D5 does not rise between RST_N and the bit-5 window"
  quit 1
end
meas tran m_set5 when v(d5)=$&vh rise=1 td=$&trst
let set5_ms = m_set5*1e3
* 1 us before the D5 edge: the edge itself couples into the gate lines
let before = tt lt (m_set5 - 1e-6)
let e_igm = s_igm[nt-1]
let e_vbn = s_vbn[nt-1]
let e_vp2 = s_vp2[nt-1]
let settle_ms_igm = vecmax(tt*(abs(s_igm - e_igm) gt 0.3e-3)*before)*1e3
let settle_ms_vbn = vecmax(tt*(abs(s_vbn - e_vbn) gt 0.3e-3)*before)*1e3
let settle_ms_vp2 = vecmax(tt*(abs(s_vp2 - e_vp2) gt 0.3e-3)*before)*1e3
let latest = settle_ms_igm
if settle_ms_vbn > latest
  let latest = settle_ms_vbn
end
if settle_ms_vp2 > latest
  let latest = settle_ms_vp2
end
let bias_margin_ms = set5_ms - latest
meas tran m_igm5 find s_igm at=$&w5
meas tran m_vbn5 find s_vbn at=$&w5
meas tran m_vp25 find s_vp2 at=$&w5
let dev_igm_mv = (m_igm5 - e_igm)*1e3
let dev_vbn_mv = (m_vbn5 - e_vbn)*1e3
let dev_vp2_mv = (m_vp25 - e_vp2)*1e3
echo "set5_ms = $&set5_ms"
echo "settle_ms_igm = $&settle_ms_igm"
echo "settle_ms_vbn = $&settle_ms_vbn"
echo "settle_ms_vp2 = $&settle_ms_vp2"
echo "bias_margin_ms = $&bias_margin_ms"
echo "dev_igm_mv = $&dev_igm_mv"
echo "dev_vbn_mv = $&dev_vbn_mv"
echo "dev_vp2_mv = $&dev_vp2_mv"
* ---- residual after DONE: VINT's slope at mid-ramp before and after the known step ----
meas tran m_vr find vref at=$&m_done
meas tran m_vi find vint at=$&m_done
let vmid = (m_vr + m_vi)/2
let vlo = vmid - 10e-3
let vhi = vmid + 10e-3
let seg0 = (tt gt m_done)*(tt lt ttest)
let seg1 = tt gt (ttest + 5e-6)
if vecmax(vint*seg0) <= vhi
  echo "Error: calrec: VINT does not pass mid-ramp between DONE and the test step"
  quit 1
end
if vecmax(vint*seg1) <= vhi
  echo "Error: calrec: VINT does not pass mid-ramp after the test step"
  quit 1
end
meas tran m_a0 when vint=$&vlo rise=1 td=$&m_done
meas tran m_b0 when vint=$&vhi rise=1 td=$&m_a0
let ts1 = ttest + 5e-6
meas tran m_a1 when vint=$&vlo rise=1 td=$&ts1
meas tran m_b1 when vint=$&vhi rise=1 td=$&m_a1
if m_b0 >= ttest
  echo "Error: calrec: the first mid-ramp pass after DONE ends after the test step"
  quit 1
end
let s0 = 20e-3/(m_b0 - m_a0)
let s1 = 20e-3/(m_b1 - m_a1)
if s1 <= s0
  echo "Error: calrec: VINT's slope does not grow with the test current"
  quit 1
end
let cint = itest/(s1 - s0)
let c_pf = cint*1e12
let rec_ires_na = cint*s0*1e9
echo "c_pf = $&c_pf"
echo "rec_ires_na = $&rec_ires_na"
.endc
