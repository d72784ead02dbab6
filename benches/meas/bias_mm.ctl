* bias_mm measurement: shared by benches/bias_mm.sp and its tests (tests/cases/bias_*.sp).
* The deck runs an operating point in a .control section before this one. Expects the
* ammeters vmb (IBIAS into the tree), vmg (IGM out of it), vmc (ICMP out of it) and vml (ILVL
* into it from its load), each positive in the direction of its name's flow.
* Prints ibias_na, and igm_err_pct, icmp_err_pct, ilvl_err_pct: each copy against IBIAS/2, in %.
.control
let ib = i(vmb)
if ib <= 0
  echo "Error: bias_mm measurement: no current into IBIAS"
  quit 1
end
let ibias_na = ib*1e9
let igm_err_pct = (2*i(vmg)/ib - 1)*100
let icmp_err_pct = (2*i(vmc)/ib - 1)*100
let ilvl_err_pct = (2*i(vml)/ib - 1)*100
echo "ibias_na = $&ibias_na"
echo "igm_err_pct = $&igm_err_pct"
echo "icmp_err_pct = $&icmp_err_pct"
echo "ilvl_err_pct = $&ilvl_err_pct"
.endc
