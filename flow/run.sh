#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

export TMPDIR=/tmp
export PROJECT_ROOT=$root

# CLEAN RUN
rm -rf "$work"
mkdir -p "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
fi

# FIGURES
python3 "$root/flow/figures.py" "$work"
