#!/usr/bin/env bash
# Calibration engine functional test
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$root/build"
work=$(mktemp -d "$root/build/cal_tb.XXXXXX")
trap 'rm -rf "$work"' EXIT

echo "compiling rtl/lecsam_cal.sv with its testbench"
iverilog -g2012 -s lecsam_cal_tb -o "$work/tb.vvp" \
  "$root/rtl/lecsam_cal.sv" "$root/rtl/tb/lecsam_cal_tb.sv"

echo "running"
vvp -n "$work/tb.vvp" | tee "$work/log"

# Judge by the closing line
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/log" | tail -n 1 || true)
if [[ -z $summary ]]; then
  echo "no summary from the testbench"
  exit 1
fi
failures=$(sed -E 's/.*, ([0-9]+) failed/\1/' <<<"$summary")
[[ $failures -eq 0 ]]
