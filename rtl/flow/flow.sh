#!/usr/bin/env bash
# The predictor through the stock OpenROAD flow, its timing judged at each corner alone, and its figures
set -euo pipefail
cd "$(dirname "$0")/../.."

flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$PWD/build/flow
design=ihp-sg13g2/predictor/base
results=$work/results/$design

# a fresh run folder, so that no report of an earlier run stands in
rm -rf "$work"
mkdir -p "$work/judge"

# synthesis to the final report, on one thread
if ! make -C "$flow_home" DESIGN_CONFIG="$PWD/rtl/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$flow_home" \
    finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: the stock flow failed; its log is $work/flow.log" >&2
  exit 1
fi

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
