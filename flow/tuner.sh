#!/usr/bin/env bash
# Tuner place and route
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
base=$(mkdir -p "${SIGNOFF_DIR:-build}" && cd "${SIGNOFF_DIR:-build}" && pwd)
work=$base/flow
design=$work/reports/ihp-sg13g2/tuner/base
logs=$work/logs/ihp-sg13g2/tuner/base

# Check the tools
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

# Start from an empty folder
# Old reports must never stand in for a stage that did not run.
rm -rf "$work"
mkdir -p "$work"

# Run each stage
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage" >&2
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
       NUM_CORES="${FLOW_CORES:-2}" "$stage" >> "$work/flow.log" 2>&1; then
    echo "flow: $stage failed, see $work/flow.log" >&2
    exit 1
  fi
done

# Read the figures
python3 -m rebtune.flow "$design" "$logs"
