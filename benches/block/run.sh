#!/usr/bin/env bash
# Run one block bench with plain ngspice, one thread, at typical (tt, 27 C, the deck's supply) or
# at a corner given in full:
#   benches/block/run.sh NAME                    (NAME = bias, integ, comp, dac, ...; runs in
#                                                 build/blocks/NAME)
#   benches/block/run.sh NAME CORNER VDD TEMP    (CORNER = tt, ss, ff; e.g. ff 1.32 70; runs in
#                                                 build/blocks/NAME-CORNER-VDD-TEMP)
# At a corner the kit's MOS corner is taken with res and cap typ (tt), wcs (ss) or bcs (ff), VDD
# replaces the deck's ".param vdd=" line (a deck without one fails; its .control must read the
# supply from the circuit) and TEMP is the run's .temp.
# The deck is wrapped in the kit's models, its standard cells and the block subcircuits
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
corner=tt rc=typ vdd= temp=27 out=$root/build/blocks/$name
if [ $# -gt 1 ]; then
  [ $# -eq 4 ] || { echo "usage: benches/block/run.sh NAME [CORNER VDD TEMP]"; exit 1; }
  corner=$2 vdd=$3 temp=$4
  case $corner in tt) rc=typ ;; ss) rc=wcs ;; ff) rc=bcs ;; *) echo "corner $corner: not tt, ss or ff"; exit 1 ;; esac
  [[ $vdd =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "supply $vdd: not a number of volts"; exit 1; }
  [[ $temp =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "temperature $temp: not a number"; exit 1; }
  grep -qE "^\.param vdd=" "$deck" || { echo "$deck has no .param vdd= line"; exit 1; }
  out=$root/build/blocks/$name-$corner-$vdd-$temp
fi
rm -rf "$out"; mkdir -p "$out"
{
  echo "set num_threads=1"
  for o in "$kit"/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $o"; done
} > "$out/.spiceinit"
m=$kit/libs.tech/ngspice/models
{
  head -1 "$deck"
  echo ".lib $m/cornerMOSlv.lib mos_$corner"
  echo ".lib $m/cornerRES.lib res_$rc"
  echo ".lib $m/cornerCAP.lib cap_$rc"
  echo ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  echo ".option seed=1"
  echo ".temp $temp"
  for f in "$root"/spice/*.sp; do
    case $f in *tomeli_core.sp|*tomeli_afe.sp) ;; *) echo ".include $f" ;; esac
  done
  if [ -n "$vdd" ]; then
    tail -n +2 "$deck" | sed -E "s/^\.param vdd=[^ ]*/.param vdd=$vdd/"
  else
    tail -n +2 "$deck"
  fi
} > "$out/deck.sp"
cd "$out"
SPICE_USERINIT_DIR=$out timeout 1800 ngspice -b deck.sp > log.txt 2>&1 || { tail -5 log.txt; echo "ngspice failed"; exit 1; }
if grep -qiE "^error|timestep too small" log.txt; then grep -iE "^error|timestep too small" log.txt | head -5; exit 1; fi
grep -E "^[a-z_0-9]+ = [-+0-9.eE]+" log.txt || { echo "no figure printed"; exit 1; }
