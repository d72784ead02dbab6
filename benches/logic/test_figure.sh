#!/usr/bin/env bash
# Tests of the logic bench figure reader
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
cases=$(cd "$here/../../tests/cases" && pwd)
bad=0; n=0

judge() {  # case file, name, expectation, log
  local out rc
  out=$("$here/figure.sh" "$2" "$4" 2>/dev/null); rc=$?
  n=$((n + 1))
  if [ "$3" = fail ]; then
    [ $rc -ne 0 ] && { echo "pass  $1"; return; }
    echo "FAIL  $1: read '$out', expected a failure"
  else
    [ $rc -eq 0 ] && [ "$out" = "$2 = $3" ] && { echo "pass  $1"; return; }
    echo "FAIL  $1: read '$out' (exit $rc), expected $2 = $3"
  fi
  bad=$((bad + 1))
}

shopt -s nullglob
files=("$cases"/logic_fig_*.txt)
[ ${#files[@]} -gt 0 ] || { echo "FAIL: no logic_fig cases"; exit 1; }
for f in "${files[@]}"; do
  read -r hash word name want < "$f"
  if [ "$hash $word" != "# expect" ] || [ -z "${name:-}" ] || [ -z "${want:-}" ]; then
    echo "FAIL  $(basename "$f"): no expectation"; bad=$((bad + 1)); continue
  fi
  judge "$(basename "$f")" "$name" "$want" "$f"
done
judge "no log" failures fail "$cases/logic_fig_absent.txt"
echo "$n cases, $bad failed"
[ $bad -eq 0 ]
