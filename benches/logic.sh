#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# BUILD
# dac_ctrl has no timescale of its own and takes the bench's.
iverilog -g2012 -Wall -Wno-timescale -s dac_ctrl_bench -o "$work/bench.vvp" \
  benches/logic/dac_ctrl_bench.sv benches/logic/ramp_model.sv rtl/dac_ctrl.sv
iverilog -g2012 -Wall -Wno-timescale -s dac_ctrl_reset -o "$work/reset.vvp" \
  benches/logic/dac_ctrl_reset.sv rtl/dac_ctrl.sv

# RUN
vvp -n "$work/bench.vvp" >"$work/bench.log"
vvp -n "$work/reset.vvp" >"$work/reset.log"

# SUMMARY
# Each run must end in exactly one summary line, or the bench fails.
summary() {
  local name=$1 log=$2
  local lines
  lines=$(grep -cE "^$name = [0-9]+$" "$log" || true)
  if [ "$lines" != 1 ]; then
    tail -n 20 "$log" >&2
    echo "no single '$name' line in $log" >&2
    exit 1
  fi
  grep -E "^$name = [0-9]+$" "$log"
}
grep -E '^FAIL' "$work/bench.log" || true
summary failures "$work/bench.log"
summary unknowns "$work/reset.log"
