#!/usr/bin/env bash
# Logic bench against planted RTL bugs
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/logic/mutants
rm -rf "$out"; mkdir -p "$out"

# name # text in rtl/tomeli_cal.sv # replacement
mutants=$(cat <<'M'
counter_not_cleared#                clr  <= 1'b1;                       // cleared after HOLD rose#
clear_before_window_end#if (cnt == CLOSE) HOLD <= 1'b1;#if (cnt == CLOSE - 7'd1) clr <= 1'b1; if (cnt == CLOSE) HOLD <= 1'b1;
window_65#CLOSE      = 7'd67;#CLOSE      = 7'd66;
window_67#CLOSE      = 7'd67;#CLOSE      = 7'd68;
prehold_31#PRE_FIRST  = 7'd39;#PRE_FIRST  = 7'd40;
prehold_33#PRE_FIRST  = 7'd39;#PRE_FIRST  = 7'd38;
hold_1#OPEN       = 7'd1;#OPEN       = 7'd0;
no_step_back#back   = ~at_end;#back   = 1'b0;
no_err_at_63#hit ? &D[5:1] : ~below[6]#hit ? 1'b0 : ~below[6]
err_before_done#assign ERR   = cnt[2] & DONE;#assign ERR   = cnt[2] & fin;
decision_inverted#assign hit = seen_q[1];#assign hit = ~seen_q[1];
one_flop_synchroniser#assign hit = seen_q[1];#assign hit = seen_q[0];
release_not_synchronised#assign rst_n = rst_q[1];#assign rst_n = RST_N;
done_not_reset#            DONE  <= 1'b0;#
awake_when_done#cnt <= cnt + {6'd0, ~DONE};#cnt <= cnt + 7'd1;
pin_ungated#assign PULSE_OUT = PULSE & DONE;#assign PULSE_OUT = PULSE;
pin_gated_by_hold#assign PULSE_OUT = PULSE & DONE;#assign PULSE_OUT = PULSE & ~HOLD;
M
)

missed=0
while IFS='#' read -r name old new; do
  mkdir -p "$out/$name/rtl" "$out/$name/benches"
  cp -r "$root/benches/logic" "$out/$name/benches/"
  python3 - "$root/rtl/tomeli_cal.sv" "$out/$name/rtl/tomeli_cal.sv" "$old" "$new" <<'P'
import sys
src, dst, old, new = sys.argv[1:]
text = open(src).read()
if text.count(old) != 1:
    sys.exit(f"mutant text found {text.count(old)} times: {old!r}")
open(dst, "w").write(text.replace(old, new))
P
  log=$out/$name/run.txt
  SIGNOFF_DIR=$out/$name/run "$out/$name/benches/logic/run.sh" > "$log" 2>&1 || true
  f=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log")
  u=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$log")
  if [ -n "$f" ] && [ -n "$u" ] && [ $((f + u)) -gt 0 ]; then
    echo "caught  $name: failures $f, unknown outputs $u"
  else
    echo "MISSED  $name: failures ${f:-none}, unknown outputs ${u:-none}"
    missed=$((missed + 1))
  fi
done <<< "$mutants"
echo "$(wc -l <<< "$mutants") mutants, $missed missed"
[ "$missed" -eq 0 ]
