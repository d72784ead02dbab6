* core_mm measurement
* Shared by benches/core_mm.sp and tests/cases/core_mm_*.sp. Expects: vector vsupply
* (.csparam); sources vsh (SHORT's inverter input), vc0..vc5 (code inverter inputs), iload,
* vout; nodes inp, inn; resistor rbg (its temp is the run's temperature).
.control
set numdgt = 10
* code 33, inputs shorted, no load: one op, which also gives the run's temperature
alter vsh dc = 0
alter vc0 dc = 0
alter vc1 dc = $&vsupply
alter vc2 dc = $&vsupply
alter vc3 dc = $&vsupply
alter vc4 dc = $&vsupply
alter vc5 dc = 0
alter iload dc = 0
op
let x = -1000
let x = @rbg[temp]
if x < -300
  echo "Error: core_mm: no temperature from rbg"
  quit 1
end
set tnow = $&x
let x = 1e30
let x = i(vout)*1e9
if x > 1e29
  echo "Error: core_mm: no current in vout"
  quit 1
end
set i33 = $&x
* the remaining states as two-point dc runs: the second point starts from the first
* Gm: code 32, SHORT low, load 0 then 50 uA (2.5 mV)
alter vc0 dc = $&vsupply
alter vsh dc = $&vsupply
dc iload 0 50u 50u
let x = 1e30
let x = i(vout)*1e9
if length(x) <> 2
  echo "Error: core_mm: no current in vout for the load step"
  quit 1
end
let y = x[0]
set ia = $&y
let y = x[1]
set ib = $&y
let x = 1e30
let x = (v(inp) - v(inn))*1e3
if length(x) <> 2
  echo "Error: core_mm: no input nodes"
  quit 1
end
let y = x[0]
set va = $&y
let y = x[1]
set vb = $&y
alter iload dc = 0
alter vsh dc = 0
* code 32 at the run's temperature, then 10 C inward: up from below 65 C, down from above
let tstep = 10
if $tnow > 65
  let tstep = -10
end
let x = $tnow + tstep
set t2 = $&x
set tst = $&tstep
dc temp $tnow $t2 $tst
let x = 1e30
let x = i(vout)*1e9
if length(x) <> 2
  echo "Error: core_mm: no current in vout for the temperature step"
  quit 1
end
let y = x[0]
set i32 = $&y
let y = x[1]
set it2 = $&y
* figures, currents in nA, voltages in mV
let tstep = 10
if $tnow > 65
  let tstep = -10
end
let lsb_na = $i32 - $i33
let dv = $vb - $va
if abs(dv) < 0.1
  echo "Error: core_mm: the load step moved the input by $&dv mV"
  quit 1
end
let gm_us = ($ib - $ia)/dv
if gm_us < 0.5
  echo "Error: core_mm: Gm $&gm_us uS, no transconductor"
  quit 1
end
if lsb_na < 0.1
  echo "Error: core_mm: DAC step 32 to 33 is $&lsb_na nA"
  quit 1
end
let ioff_na = $i32
let ioff_mv = ioff_na/gm_us
let drift_na = ($it2 - $i32)*tstep/10
let thr = 0.3
let mlo = 31 + (ioff_na - thr)/lsb_na
let mhi = 31 - (ioff_na - thr)/lsb_na
let margin_lsb = mlo
if mhi < mlo
  let margin_lsb = mhi
end
echo "ioff_na = $&ioff_na"
echo "ioff_mv = $&ioff_mv"
echo "gm_us = $&gm_us"
echo "lsb_na = $&lsb_na"
echo "drift_na = $&drift_na"
echo "margin_lsb = $&margin_lsb"
.endc
