#!/usr/bin/env bash
# Stock OpenROAD flow of the calibration engine
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
work=$(realpath -m "$work")

# Start from an empty run folder, so no step is taken from an older run
echo "clearing $work"
rm -rf "$work"
mkdir -p "$work"

# Run from synthesis to the routed GDS. The flow's own LVS fails as installed, so it is not run.
echo "running the stock flow (ihp-sg13g2, corners slow and fast) in $work"
start=$(date +%s)
status=0
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish > "$work/flow.log" 2>&1 || status=$?
echo "the flow took $(( $(date +%s) - start )) s"
if [ "$status" -ne 0 ]; then
  tail -n 30 "$work/flow.log"
  echo "the flow stopped with status $status; its log is $work/flow.log"
  exit 1
fi

# Name the cells on the clock enable (the gate's latch and its gate)
netlist=$work/results/ihp-sg13g2/lecsam_cal/base/6_final.v
awk '$1 ~ /^sg13g2_/ { cell = $1 " " $2 } /\(clk_enable\)/ { print "clock gate cell: " cell }' "$netlist"

# Read the figures from the flow's own reports
echo "reading the route check and the final timing"
figures=$(python3 flow/flow_figures.py "$work")
echo "$figures"

# this run's own CPU time (make and every tool it started), for the CI's cost report
times > "$work/times"
awk 'function seconds(field) { split(field, part, "m"); return part[1] * 60 + part[2] }
  NR == 2 { printf "CPU time of this run (seconds) = %.2f\n", seconds($1) + seconds($2) }' "$work/times"
