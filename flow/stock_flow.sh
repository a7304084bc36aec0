#!/bin/sh
# ==============================================================================
# stock_flow.sh: sequencer through the stock OpenROAD flow
# ==============================================================================
# Run from the project's root: flow/stock_flow.sh [WORK], where WORK lies
# under build/ (build/flow by default) and is emptied first. Logs go to WORK,
# or to FLOW_LOGS when it is set. Prints the route violations and the worst
# slacks of both corners, and exits non-zero when a step fails or a figure
# can't be read.

set -eu

work=${1:-build/flow}
# the folder is emptied, so nothing outside build/ is accepted
under_build=
case "$work" in
  *..*) ;;
  build/[A-Za-z0-9_]*) under_build=1 ;;
esac
if [ -z "$under_build" ]; then
  echo "stock_flow.sh: the work folder must lie under build/, not $work" >&2
  exit 2
fi
test -f rtl/sequencer.sv || { echo "stock_flow.sh: run from the project's root" >&2; exit 2; }
test -n "${FLOW_HOME:-}" || { echo "stock_flow.sh: FLOW_HOME is not set" >&2; exit 2; }

root=$(pwd)
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
logs=${FLOW_LOGS:-$work}
mkdir -p "$logs"
logs=$(cd "$logs" && pwd)
results=$work/results/sky130hd/sequencer/base

# abc's scratch files go to /tmp, Qt's to the work folder
export TMPDIR=/tmp
export XDG_RUNTIME_DIR="$work/runtime"
mkdir -p -m 700 "$XDG_RUNTIME_DIR"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# make runs in the work folder, so that files the tools drop in the current
# folder stay out of FLOW_HOME. The lvs target fails as installed, and finish
# needs no part of it.
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
        NUM_CORES=2 finish) > "$logs/flow.log" 2>&1; then
  tail -n 40 "$logs/flow.log" >&2
  echo "stock_flow.sh: the flow failed, see $logs/flow.log" >&2
  exit 1
fi

# ------------------------------------------------------------------------------
# Timing of the final database at both corners
# ------------------------------------------------------------------------------

if ! SEQUENCER_RESULTS=$results openroad -no_init -exit -threads 2 flow/final_timing.tcl \
        > "$logs/final_timing.log" 2>&1; then
  tail -n 20 "$logs/final_timing.log" >&2
  echo "stock_flow.sh: timing of 6_final.odb failed, see $logs/final_timing.log" >&2
  exit 1
fi

python3 -m frafuse.flow_report \
  --route "$work/logs/sky130hd/sequencer/base/5_2_route.json" \
  --timing "$logs/final_timing.log"
