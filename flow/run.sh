#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

for tool in yosys openroad klayout make; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
test -f "$flow_home/Makefile" || { echo "missing the OpenROAD flow under $flow_home" >&2; exit 1; }

# Under signoff each run gets its own folder, so runs never share results.
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$(realpath -m "$SIGNOFF_DIR/flow")
else
  work=$root/build/flow
fi
rm -rf "$work"
mkdir -p "$work"
orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# FLOW
start=$SECONDS
if ! "${orfs[@]}" finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "the flow stopped, see $work/flow.log" >&2
  exit 1
fi
echo "flow took $((SECONDS - start)) s"

# REPORT
# Each figure must appear exactly once, or the bench fails.
status=0
"${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" TIMING_SDC="$root/flow/dac_ctrl.sdc" \
  >"$work/report.log" 2>&1 || status=1
grep -E '^(slow|fast) (max|min) slack|^routing drc' "$work/report.log" || true
for figure in setup_slack_ns hold_slack_ns violations; do
  lines=$(grep -cE "^$figure = -?[0-9]+(\.[0-9]+)?$" "$work/report.log" || true)
  if [ "$lines" != 1 ]; then
    echo "no single $figure line in $work/report.log" >&2
    status=1
  fi
done
if [ $status != 0 ] || grep -q '^\[ERROR' "$work/report.log"; then
  tail -n 20 "$work/report.log" >&2
  exit 1
fi
grep -E '^(setup_slack_ns|hold_slack_ns|violations) = ' "$work/report.log"
