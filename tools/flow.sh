#!/usr/bin/env bash
# Runs gusedge_ctrl through the stock OpenROAD flow for asap7, outside the repository.
# Usage: tools/flow.sh [ORFS target, default finish]; FLOW_WORK sets the run folder.
set -euo pipefail

repo=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-/tmp/flow/orfs}
target=${1:-finish}

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
test -f /opt/signoff/sdc.tcl || { echo "flow.sh: /opt/signoff/sdc.tcl, which the SDC sources, is missing"; exit 1; }
mkdir -p "$work"

# The record names the commit that the run started from.
git -C "$repo" describe --always --dirty --abbrev=7 > "$work/commit.txt"

export GUSEDGE_ROOT=$repo
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$repo/flow/asap7/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-4}" \
  "$target"
