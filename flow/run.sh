#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"

work=build/flow
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work")

# Each step's output goes to its log, so that only the figures reach the bench.
step() {
  local log=$1
  shift
  if ! "$@" > "$work/$log" 2>&1; then
    tail -n 30 "$work/$log" >&2
    echo "flow: step failed, see $work/$log" >&2
    exit 1
  fi
}

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
step flow.log "${orfs[@]}" finish
minutes=$(( (SECONDS - start) / 60 ))
seconds=$(( (SECONDS - start) % 60 ))

# FINAL LAYOUT
step route_check.log env ROUTE_REPORT="$work/route_final.rpt" SUMMARY="$work/summary.txt" \
  "${orfs[@]}" run RUN_SCRIPT=flow/route_check.tcl RUN_LOG_NAME_STEM=route_check
for corner in slow fast; do
  step "timing_$corner.log" env TIMING_CORNER=$corner TIMING_REPORT="$work/timing_$corner.rpt" \
    "${orfs[@]}" run RUN_SCRIPT=flow/timing.tcl RUN_LOG_NAME_STEM="timing_$corner"
done

# FIGURES
echo "flow: $(cat "$work/summary.txt"), flow run ${minutes} min ${seconds} s"
python3 bench/flow.py "$work"
