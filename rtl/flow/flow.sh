#!/usr/bin/env bash
# The predictor through the stock OpenROAD flow, then its timing judged at each corner alone, and its figures.
# usage: flow.sh route   routes the generator into build/flow (the build runs it once, beside the tests)
#        flow.sh judge   judges that run at both corners and prints the figures; it fails if there is no run
set -euo pipefail
cd "$(dirname "$0")/../.."

flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$PWD/build/flow
design=ihp-sg13g2/predictor/base
results=$work/results/$design

case "${1:-}" in
  route)
    # a fresh run folder, so that no report of an earlier run stands in
    rm -rf "$work"
    mkdir -p "$work"
    # synthesis to the final report, on one thread
    if ! make -C "$flow_home" DESIGN_CONFIG="$PWD/rtl/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$flow_home" \
        finish > "$work/flow.log" 2>&1; then
      tail -n 20 "$work/flow.log" >&2
      echo "flow: the stock flow failed; its log is $work/flow.log" >&2
      exit 1
    fi
    exit 0 ;;
  judge) ;;
  *) echo "usage: flow.sh route|judge" >&2; exit 2 ;;
esac

for file in 6_final.odb 6_final.spef 6_final.v; do
  [ -f "$results/$file" ] || { echo "flow: no routed run ($results/$file is missing): run make route" >&2; exit 1; }
done
rm -rf "$work/judge"
mkdir -p "$work/judge"

# each corner with its library alone, on the routed design and its extracted parasitics
for corner in slow fast; do
  case $corner in
    slow) library=sg13g2_stdcell_slow_1p08V_125C ;;
    fast) library=sg13g2_stdcell_fast_1p32V_m40C ;;
  esac
  if ! JUDGE_CORNER=$corner JUDGE_LIBERTY="$flow_home/platforms/ihp-sg13g2/lib/$library.lib" \
      JUDGE_ODB="$results/6_final.odb" JUDGE_SPEF="$results/6_final.spef" JUDGE_SDC=rtl/flow/constraint.sdc \
      openroad -no_init -no_splash -exit -threads 1 rtl/flow/judge.tcl > "$work/judge/$corner.rpt" 2>&1; then
    tail -n 20 "$work/judge/$corner.rpt" >&2
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done

"${PYTHON:-python3}" rtl/flow/flow_report.py \
  --route-log "$work/logs/$design/5_2_route.log" \
  --drc "$work/reports/$design/5_route_drc.rpt" \
  --final-log "$work/logs/$design/6_report.log" \
  --slow "$work/judge/slow.rpt" --fast "$work/judge/fast.rpt"
