#!/usr/bin/env bash
# Reset test of the calibration engine in Icarus
set -euo pipefail

cd "$(dirname "$0")/.."
base=${SIGNOFF_DIR:-build}
mkdir -p "$base"
work=$(mktemp -d "$base/logic_reset.XXXXXX")
trap 'rm -rf "$work"' EXIT

echo "compiling the reset test"
iverilog -g2012 -s lecsam_cal_reset_tb -o "$work/reset.vvp" \
  rtl/lecsam_cal.sv rtl/tb/lecsam_cal_reset_tb.sv

echo "simulating with rst_n held low"
vvp -n "$work/reset.vvp" > "$work/log"
cat "$work/log"

# Fail when the figure is missing
grep -Eq '^unknown_outputs = [0-9]+$' "$work/log" || { echo "reset test printed no figure"; exit 1; }

# this run's own CPU time (the compiler and simulator it started), for the CI's cost report
times > "$work/times"
awk 'function seconds(field) { split(field, part, "m"); return part[1] * 60 + part[2] }
  NR == 2 { printf "CPU time of this run (seconds) = %.2f\n", seconds($1) + seconds($2) }' "$work/times"
