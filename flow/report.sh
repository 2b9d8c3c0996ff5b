#!/bin/sh
# Routing violations and slack of the routed trim_sequencer, from the flow's final database
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
results=$work/results/sky130hd/trim_sequencer/base
reports=$work/reports/sky130hd/trim_sequencer/base
log_dir=${SIGNOFF_DIR:-$work}

for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || { echo "Error: $file is missing, run flow/run.sh first" >&2; exit 1; }
done

# The detailed router writes one "violation type" entry a marker, and an empty report when
# the layout is clean. Anything else in it is a report we can't read.
violations=$(grep -c "^ *violation type" "$reports/5_route_drc.rpt" || true)
if [ "$violations" -eq 0 ] && [ -s "$reports/5_route_drc.rpt" ]; then
  echo "Error: $reports/5_route_drc.rpt holds no violation entries but is not empty" >&2
  exit 1
fi
echo "route_violations = $violations"

# one timing corner loaded at a time, with the Liberty that the flow repaired against
for corner in slow fast; do
  lib=$(printf 'print:\n\t@echo $(%s_LIB_FILES)\n' "$(echo $corner | tr a-z A-Z)" \
    | make -s -f "$root/flow/config.mk" -f - print)
  [ -f "$lib" ] || { echo "Error: no Liberty for the $corner corner ($lib)" >&2; exit 1; }
  log=$log_dir/flow_sta_$corner.log
  if ! FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIB=$lib \
      openroad -no_init -exit "$root/flow/report.tcl" > "$log" 2>&1; then
    tail -20 "$log"
    echo "Error: timing at the $corner corner failed, see $log" >&2
    exit 1
  fi
  figures=$(grep -E "^(setup|hold)_slack_${corner}_ns = " "$log" || true)
  [ "$(echo "$figures" | grep -c .)" -eq 2 ] || { echo "Error: no slack at the $corner corner in $log" >&2; exit 1; }
  echo "$figures"
done
