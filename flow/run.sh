#!/bin/sh
# trim_sequencer through the kit's stock ORFS flow; work files under build/flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
cores=${FLOW_CORES:-$(nproc)}

# Every run starts clean, because the stock flow tracks neither its configuration nor the SDC.
rm -rf "$work"
mkdir -p "$work"
if ! make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# The stock flow can end without its database after an error in a late step.
results=$work/results/sky130hd/trim_sequencer/base
for file in 6_final.odb 6_final.v 6_final.spef; do
  [ -s "$results/$file" ] || { echo "flow left no $file" >&2; exit 1; }
done
