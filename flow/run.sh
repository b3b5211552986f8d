#!/bin/bash
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
output=$(realpath -m "${1:-build/flow}")
: "${FLOW_HOME:?FLOW_HOME must point to the ORFS flow folder}"

# A fresh run every time, so that nothing is left from an earlier netlist
rm -rf "$output"/{logs,objects,reports,results}
mkdir -p "$output"

# Make runs inside the output folder, so that nothing lands in the caller's folder.
# The flow's make must not join a caller's parallel make: under its job server
# the flow lost its floorplan step (no rule for 2_1_floorplan.sdc).
cd "$output"
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$output" \
    YOSYS_EXE="$(command -v yosys)" \
    OPENROAD_EXE="$(command -v openroad)" \
    OPENSTA_EXE="$(command -v sta)" \
    > "$output/flow.log" 2>&1; then
  tail -n 30 "$output/flow.log" >&2
  echo "flow failed, see $output/flow.log" >&2
  exit 1
fi
