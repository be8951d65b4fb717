#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"

# WORK_HOME keeps every output in the work folder and out of the installed flow.
mkdir -p "$work"
cd "$work"
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/eisel_ctrl/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 finish
