#!/usr/bin/env bash
# Control logic flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
log=$work/flow.log
settings=(DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$flow_home")
design=ihp-sg13g2/pll_ctrl/base

# Start from an empty work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$log"

# Run the stock flow one stage at a time
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! make -C "$flow_home" "${settings[@]}" "$stage" >>"$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "flow: $stage failed; the whole log is $log" >&2
    exit 1
  fi
done
test -s "$work/results/$design/6_final.odb" || { echo "flow: no routed design" >&2; exit 1; }

# Read slack, route violations and power
# Power is the larger corner's total with clk100 at 100 MHz, fb at 232.6 MHz
# from its 4.3 ns constraint, and the data inputs toggling 0.1 times a clk100
# cycle at half duty, propagated through the logic (flow/final_report.tcl).
echo "flow: reports"
python3 "$root/flow/reports.py" "$work/reports/$design" "$work/logs/$design"
