* Calibration code search on the trim fixture (benches/trim.inc)
* The rule of doc/tomeli_cal.md on the fixture's core with SHORT high: for bit 5 down to 0, set
* the trial bit and keep it if VINT, ramping from the held level (the static VRST) on that
* code's own current, reaches VTH+ within the 66/32768 s window; then one code back, unless the
* search ended at 0 or 63 (ERR, code kept). Each trial sweeps OUT from the held level to VTH+
* (the fixture's vtm, OUT less mid-ramp) and integrates t = C dV / I(V), linear between the
* levels; a current that is not positive somewhere on the ramp never fires. The fixture holds no
* comparator: VTH+ is taken as VREF.
* The code is then set on the deck's own inverters (parameters c0..c5, E gains 1-ck), the
* fixture is removed (trim=0) and the deck reloaded, before the deck's own .control section.
* Each analysis makes a new plot, so the search's state is kept in shell variables.
* Prints: code     the code the calibration ends on
*         ires_na  residual into VINT at that code (fixture's core, mid-ramp)
*         thr_na   the window's threshold for a straight ramp, C*dV/(66/32768 s)
*         cal_err  1 when the search ended at code 0 or 63
.control
* itl2 = 20: a dc step that fails sooner falls back to gmin stepping sooner (the model's
* search ramps: 40 % less time, within 1 pA)
option itl2=20
ac lin 1 1e6 1e6
let cint = abs(imag(i(vtc)))/(2*pi*1e6)
set cint_s = "$&cint"
* levels: they do not depend on the code
op
let thr = 0
let swing = v(tvref) - v(xti.vrst)
let thr = $cint_s*swing*32768/66
if thr < 1e-11
  echo "Error: trim search: threshold $&thr A, no capacitance or swing"
  quit 1
end
set thr_s = "$&thr"
* ramp levels on vtm: 12 steps from the held level to VTH+, about mid-ramp
let lo = -swing/2
let st = swing/12
let hi = swing/2 + st/2
set lo_s = "$&lo"
set st_s = "$&st"
set hi_s = "$&hi"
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
  if $pass_s < 6
    dc vtm $lo_s $hi_s $st_s
    let ir = i(vtm)
    let vr = v(tout)
    let n = length(ir)
    if n < 13
      echo "Error: trim search: ramp of $&n levels"
      quit 1
    end
    let t = 0
    let fire = 1
    let j = 1
    while j < n
      let ia = ir[j - 1]
      let ib = ir[j]
      if ia <= 0
        let fire = 0
      end
      if ib <= 0
        let fire = 0
      end
      if fire = 1
        let dv = vr[j] - vr[j - 1]
        if abs(ib - ia) < 1e-9*ia
          let t = t + $cint_s*dv/ia
        else
          let t = t + $cint_s*dv*ln(ib/ia)/(ib - ia)
        end
      end
      let j = j + 1
    end
    if fire = 1
      if t <= 66/32768
        set code_s = $trial_s
      end
    end
    let bit = $bit_s/2
    set bit_s = "$&bit"
  else
    op
    let ires = i(vtm)
    set ires_s = "$&ires"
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
