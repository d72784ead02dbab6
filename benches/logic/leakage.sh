#!/usr/bin/env bash
# Cell leakage of tomeli_cal
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic/leakage}
libs=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
lib=$libs/sg13g2_stdcell_typ_1p20V_25C.lib
mkdir -p "$out"
rm -f "$out/stat.json" "$out/yosys.log"

# no argument: synthesise the RTL; else sum a gate netlist
if [ $# -eq 0 ]; then
  read="read_slang $root/rtl/tomeli_cal.sv --top tomeli_cal; synth -top tomeli_cal -flatten;
        dfflibmap -liberty $lib; abc -liberty $lib; opt_clean -purge; check -assert"
else
  [ -f "$1" ] || { echo "leakage.sh: no netlist $1" >&2; exit 1; }
  read="read_verilog $1; hierarchy -top tomeli_cal"
fi
yosys -q -l "$out/yosys.log" -p "read_liberty -lib $lib; $read;
  tee -q -o $out/stat.json stat -liberty $lib -json" > /dev/null \
  || { tail -20 "$out/yosys.log"; echo "leakage.sh: yosys failed" >&2; exit 1; }

python3 - "$out/stat.json" "$libs" <<'P'
import json, re, sys
stat, libs = sys.argv[1:]
top = json.load(open(stat))["modules"]["\\tomeli_cal"]
cells = top["num_cells_by_type"]
if sum(cells.values()) != top["num_cells"] or not cells:
    sys.exit("leakage.sh: cell counts do not add up")
print(f"cells = {top['num_cells']}")
print(f"flip_flops = {sum(n for c, n in cells.items() if c.startswith('sg13g2_dfrbp'))}")
for corner in ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]:
    text = open(f"{libs}/sg13g2_stdcell_{corner}.lib").read()
    if 'leakage_power_unit : "1pW"' not in text:
        sys.exit(f"leakage.sh: {corner}: leakage unit is not 1pW")
    volt = float(re.search(r"nom_voltage\s*:\s*([\d.]+)", text).group(1))
    leak = dict(re.findall(r"cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{[^{]*?cell_leakage_power\s*:\s*([-\d.eE+]+)", text))
    missing = [c for c in cells if c not in leak]
    if missing:
        sys.exit(f"leakage.sh: {corner}: no cell_leakage_power for {' '.join(missing)}")
    nw = sum(n * float(leak[c]) for c, n in cells.items()) / 1000.0
    print(f"leakage_{corner} = {nw:.2f} nW, {nw / volt:.2f} nA")
P
