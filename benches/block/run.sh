#!/usr/bin/env bash
# Run one block bench at typical (tt, 27 C) with plain ngspice, one thread:
#   benches/block/run.sh NAME      (NAME = bias, integ, comp, dac; runs in build/blocks/NAME)
# The deck is wrapped in the kit's tt models, its standard cells and the block subcircuits
# (spice/*.sp but the core and afe levels, whose blocks are included one by one), then run;
# the "name = value" lines it prints are shown. A missing kit, an ngspice error or a deck that
# prints no figure fails.
set -euo pipefail
name=${1:?usage: benches/block/run.sh NAME}
root=$(cd "$(dirname "$0")/../.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
deck=$root/benches/block/$name.sp
[ -f "$deck" ] || { echo "no bench $deck"; exit 1; }
[ -d "$kit" ] || { echo "no kit ihp-sg13g2 under PDK_ROOT"; exit 1; }
out=$root/build/blocks/$name
rm -rf "$out"; mkdir -p "$out"
{
  echo "set num_threads=1"
  for o in "$kit"/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $o"; done
} > "$out/.spiceinit"
m=$kit/libs.tech/ngspice/models
{
  head -1 "$deck"
  echo ".lib $m/cornerMOSlv.lib mos_tt"
  echo ".lib $m/cornerRES.lib res_typ"
  echo ".lib $m/cornerCAP.lib cap_typ"
  echo ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  echo ".option seed=1"
  echo ".temp 27"
  for f in "$root"/spice/*.sp; do
    case $f in *tomeli_core.sp|*tomeli_afe.sp) ;; *) echo ".include $f" ;; esac
  done
  tail -n +2 "$deck"
} > "$out/deck.sp"
cd "$out"
SPICE_USERINIT_DIR=$out timeout 1800 ngspice -b deck.sp > log.txt 2>&1 || { tail -5 log.txt; echo "ngspice failed"; exit 1; }
if grep -qiE "^error|timestep too small" log.txt; then grep -iE "^error|timestep too small" log.txt | head -5; exit 1; fi
grep -E "^[a-z_0-9]+ = [-+0-9.eE]+" log.txt || { echo "no figure printed"; exit 1; }
