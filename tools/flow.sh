#!/usr/bin/env bash
# Runs gusedge_ctrl through the stock OpenROAD flow for asap7, outside the repository.
# Usage: tools/flow.sh [ORFS target, default finish, or corners]; FLOW_WORK sets the run folder.
set -euo pipefail

repo=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-/tmp/flow/orfs}
target=${1:-finish}

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
test -f /opt/signoff/sdc.tcl || { echo "flow.sh: /opt/signoff/sdc.tcl, which the SDC sources, is missing"; exit 1; }
mkdir -p "$work"

export GUSEDGE_ROOT=$repo
orfs() {
  make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$repo/flow/asap7/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-4}" "$@"
}

# FLOW
# The record names the commit that the run started from.
if [ "$target" != corners ]; then
  git -C "$repo" describe --always --dirty --abbrev=7 > "$work/commit.txt"
  orfs "$target"
fi

# SLACK BY CORNER
if [ "$target" = finish ] || [ "$target" = corners ]; then
  orfs run RUN_SCRIPT="$repo/flow/asap7/corners.tcl" RUN_LOG_NAME_STEM=corners
fi
