* hold measurement: shared by benches/hold.sp and its tests (tests/cases/hold_*.sp).
* The deck runs its transient (to at least 40 us) in a .control section before this one.
* Expects the vector vsupply (.csparam) and the node pulse. Counts rising crossings of VDD/2
* in two windows: 0 to 30.5 us (hold_pulses) and 30.5 to 40 us (run_pulses).
.control
let vh = vsupply/2
let tv = time
let tend = tv[length(tv)-1]
if tend < 39.9e-6
  echo "Error: hold measurement: the run ends at $&tend s, before 40 us"
  quit 1
end
let pv = v(pulse)
let np = length(pv)
let k = 1
let hold_pulses = 0
let run_pulses = 0
while k < np
  if pv[k] > vh
    if pv[k-1] <= vh
      if tv[k] < 30.5e-6
        let hold_pulses = hold_pulses + 1
      else
        let run_pulses = run_pulses + 1
      end
    end
  end
  let k = k + 1
end
echo "hold_pulses = $&hold_pulses"
echo "run_pulses = $&run_pulses"
.endc
