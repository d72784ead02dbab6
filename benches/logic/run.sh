#!/usr/bin/env bash
# Logic bench: search bench and reset test
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic/run}
mkdir -p "$out"

for top in logic reset; do
  rm -f "$out/$top.vvp" "$out/$top.log"
  iverilog -g2012 -Wall -s "tb_$top" -o "$out/$top.vvp" \
    "$here/afe_model.sv" "$here/tb_$top.sv" "$root/rtl/tomeli_cal.sv" > "$out/$top.compile.log" 2>&1 \
    || { cat "$out/$top.compile.log"; echo "run.sh: tb_$top does not compile" >&2; exit 1; }
  if grep -qi "warning" "$out/$top.compile.log"; then
    cat "$out/$top.compile.log"; echo "run.sh: tb_$top compiles with warnings" >&2; exit 1
  fi
  timeout 600 vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1 \
    || { tail -20 "$out/$top.log"; echo "run.sh: tb_$top simulation failed" >&2; exit 1; }
done

grep -hE "^(FAIL|unknown output)" "$out/logic.log" "$out/reset.log" | head -40 || true
"$here/figure.sh" failures "$out/logic.log"
"$here/figure.sh" unknown_outputs "$out/reset.log"
