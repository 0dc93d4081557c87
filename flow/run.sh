#!/usr/bin/env bash
# Droop logic flow

set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
export NUM_CORES=${NUM_CORES:-2}

# Start from an empty work area
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/orfs.log "$work"/timing_*.log

# Give the flow's KLayout runs a temporary folder of their own
# The kit's PCell library writes and deletes a file of fixed name there. The path stays
# short because Yosys's abc hangs on a long TMPDIR.
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
export TMPDIR=$scratch

# Run the stock flow one stage at a time
# The flow's own output is long, so it goes to orfs.log and only the stage names are printed.
start=$(date +%s)
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$stage") >> "$work/orfs.log" 2>&1; then
    tail -n 30 "$work/orfs.log"
    echo "flow: $stage failed, see $work/orfs.log" >&2
    exit 1
  fi
done
echo "flow: stock flow took $(( $(date +%s) - start )) s on $NUM_CORES cores"

# Time both corners and count route violations
python3 "$root/flow/report.py" "$work"
