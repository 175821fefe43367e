#!/usr/bin/env bash
# Stock flow of pixel_logic and tof_decode
set -euo pipefail

cd "$(dirname "$0")/.."
ROOT=$PWD
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
if [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -d "$FLOW_HOME/platforms/sky130hd" ]; then
  echo "flow: no OpenROAD-flow-scripts with sky130hd in $FLOW_HOME" >&2
  exit 1
fi
export TMPDIR=/tmp
WORK=${FLOW_WORK:-$ROOT/build/flow}
DESIGNS=${*:-pixel_logic tof_decode}

for design in $DESIGNS; do
  echo "flow: $design" >&2
  rm -rf "$WORK/$design"
  mkdir -p "$WORK/$design"

  # Place, route and finish
  make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" DESIGN_NAME="$design" \
    PROJECT_ROOT="$ROOT" WORK_HOME="$WORK/$design" NUM_CORES=1 finish \
    > "$WORK/$design/flow.log" 2>&1 || {
      tail -30 "$WORK/$design/flow.log" >&2
      echo "flow: $design failed, see $WORK/$design/flow.log" >&2
      exit 1
    }

  # Time the routed design one corner at a time
  results=$WORK/$design/results/sky130hd/$design/base
  for corner in slow fast; do
    echo "flow: $design timing at the $corner corner" >&2
    DESIGN=$design CORNER=$corner RESULTS=$results PROJECT_ROOT=$ROOT \
      openroad -no_init -no_splash -exit "$ROOT/flow/timing.tcl" \
      > "$WORK/$design/timing_$corner.rpt" 2>&1
  done
  cp "$WORK/$design/logs/sky130hd/$design/base/5_2_route.log" "$WORK/$design/route.log"
done
echo "flow: done" >&2
