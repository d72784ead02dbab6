#!/bin/bash
# tomeli_cal: stock flow and routed timing
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow/run}
: "${FLOW_HOME:?FLOW_HOME is not set}"
openroad=${OPENROAD_EXE:-$FLOW_HOME/../tools/install/OpenROAD/bin/openroad}
rules=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

# fresh copy of what the flow reads
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/design" "$work/orfs" "$work/timing"
mkdir -p "$work/design" "$work/timing"
cp "$root/rtl/tomeli_cal.sv" "$work/design/"
cp "$root"/flow/{config.mk,tomeli_cal.sdc,pdn.tcl,make_tracks.tcl,fastroute.tcl,fill.tcl} "$work/design/"

# stock flow: synthesis to final
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$work/design/config.mk" \
    WORK_HOME="$work/orfs" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "run.sh: the flow failed (log: $work/flow.log)" >&2
  exit 1
fi
res=$work/orfs/results/ihp-sg13g2/tomeli_cal/base
logs=$work/orfs/logs/ihp-sg13g2/tomeli_cal/base
reps=$work/orfs/reports/ihp-sg13g2/tomeli_cal/base

# routed timing, one corner a session: slow with RC +10%, fast with RC -10%
for c in "slow sg13g2_stdcell_slow_1p08V_125C.lib 1.1" "fast sg13g2_stdcell_fast_1p32V_m40C.lib 0.9"; do
  set -- $c
  if ! TIMING_CORNER=$1 TIMING_LIB=$libs/$2 TIMING_RC=$3 TIMING_ODB=$res/6_final.odb \
      TIMING_SDC=$work/design/tomeli_cal.sdc TIMING_RULES=$rules TIMING_OUT=$work/timing \
      "$openroad" -no_init -exit -threads 1 "$root/flow/sta.tcl" > "$work/timing/$1.rpt" 2>&1; then
    tail -n 20 "$work/timing/$1.rpt" >&2
    echo "run.sh: timing at $1 failed" >&2
    exit 1
  fi
done

# figures
python3 "$root/flow/figures.py" "$logs/5_2_route.log" "$reps/5_route_drc.rpt" \
  "$work/timing/slow.rpt" "$work/timing/fast.rpt"
