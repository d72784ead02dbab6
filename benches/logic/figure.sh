#!/usr/bin/env bash
# Logic bench figure reader
set -euo pipefail
name=${1:?usage: figure.sh NAME LOG}
log=${2:?usage: figure.sh NAME LOG}
[ -r "$log" ] || { echo "figure.sh: no log $log" >&2; exit 1; }
lines=$(grep -aE "^${name}[[:space:]]*=" "$log" || true)
n=$(printf '%s' "$lines" | grep -c '' || true)
[ "$n" -eq 1 ] || { echo "figure.sh: $n lines for $name in $log" >&2; exit 1; }
re="^${name} = ([0-9]+)\$"
[[ $lines =~ $re ]] || { echo "figure.sh: unreadable line: $lines" >&2; exit 1; }
echo "$name = $((10#${BASH_REMATCH[1]}))"
