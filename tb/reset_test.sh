#!/usr/bin/env bash
# Droop logic reset test in Icarus
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$build"

# Check the tools
for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "reset_test: $tool not found" >&2
    exit 1
  fi
done

# Compile
echo "reset_test: compiling"
iverilog -g2012 -Wall -Wno-timescale -o "$build/reset_test.vvp" \
  "$root/tb/reset_test.sv" "$root/rtl/droop_logic.sv"

# Simulate
echo "reset_test: simulating"
status=0
vvp -n "$build/reset_test.vvp" | tee "$build/reset_test.log" || status=$?
if [ "$status" -ne 0 ]; then
  echo "reset_test: simulation failed with status $status" >&2
  exit 1
fi

# A missing figure means the run did not finish.
if ! tail -n 1 "$build/reset_test.log" | grep -Eq '^unknown_outputs = [0-9]+$'; then
  echo "reset_test: no unknown_outputs line at the end of the log" >&2
  exit 1
fi
