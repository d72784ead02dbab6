* Calibration code search on the trim fixture (benches/trim.inc)
* The rule of doc/tomeli_cal.md on the fixture's core with SHORT high: for bit 5 down to 0, keep
* the trial bit while the residual at mid-ramp exceeds the 2.01 ms window's threshold
* C*dV/(66/32768 s); then one code back, unless the search ended at 0 or 63 (ERR, code kept).
* The code is then set on the deck's own inverters (parameters c0..c5, E gains 1-ck), the
* fixture is removed (trim=0) and the deck reloaded, before the deck's own .control section.
* Each analysis makes a new plot, so the search's state is kept in shell variables.
* The threshold comes from the first trial's op: the fixture's levels do not depend on the code.
* Prints: code     the code the calibration ends on
*         ires_na  residual into VINT at that code (fixture's core, mid-ramp)
*         thr_na   the window's threshold
*         cal_err  1 when the search ended at code 0 or 63
.control
ac lin 1 1e6 1e6
let cint = abs(imag(i(vtc)))/(2*pi*1e6)
set cint_s = "$&cint"
set code_s = 0
set bit_s = 32
set err_s = 0
set pass_s = 0
while $pass_s < 7
  let pass = $pass_s
  let code = $code_s
  let bit = $bit_s
  let trial = code + bit
  if pass = 6
    let trial = code
    if code < 1
      set err_s = 1
    else
      if code > 62
        set err_s = 1
      else
        let trial = code - 1
      end
    end
  end
  set trial_s = "$&trial"
  let rem = trial
  let w = 32
  let k = 5
  while k >= 0
    let g = 1
    if rem >= w
      let g = 0
      let rem = rem - w
    end
    alter etb$&k gain = $&g
    if pass = 6
      let cbit = 1 - g
      alterparam c$&k = $&cbit
    end
    let w = w/2
    let k = k - 1
  end
  op
  if $pass_s = 0
    let thr = 0
    let thr = $cint_s*(v(tvref) - v(xti.vrst))*32768/66
    if thr < 1e-11
      echo "Error: trim search: threshold $&thr A, no capacitance or swing"
      quit 1
    end
    set thr_s = "$&thr"
  end
  let ires = i(vtm)
  set ires_s = "$&ires"
  if $pass_s < 6
    if ires > $thr_s
      set code_s = $trial_s
    end
    let bit = $bit_s/2
    set bit_s = "$&bit"
  else
    set code_s = $trial_s
  end
  let pass = $pass_s + 1
  set pass_s = "$&pass"
end
let ires_na = $ires_s*1e9
let thr_na = $thr_s*1e9
echo "code = $code_s"
echo "ires_na = $&ires_na"
echo "thr_na = $&thr_na"
echo "cal_err = $err_s"
alterparam trim = 0
reset
.endc
