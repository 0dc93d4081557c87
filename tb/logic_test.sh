#!/usr/bin/env bash
# Droop logic testbench in Icarus
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build="$root/build/logic"
mkdir -p "$build"

# Check the tools
for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "logic_test: $tool not found" >&2
    exit 1
  fi
done

# Compile
echo "logic_test: compiling"
iverilog -g2012 -Wall -Wno-timescale -o "$build/droop_logic_tb.vvp" \
  "$root/tb/droop_logic_tb.sv" "$root/rtl/droop_logic.sv"

# Simulate
echo "logic_test: simulating"
status=0
vvp -n "$build/droop_logic_tb.vvp" | tee "$build/droop_logic_tb.log" || status=$?

# Require the summary as well as a zero status, so that a crash never passes.
summary=$(tail -n 1 "$build/droop_logic_tb.log")
if [ "$status" -ne 0 ] || ! [[ "$summary" =~ ^[0-9]+\ passed,\ 0\ failed$ ]]; then
  echo "logic_test: failed (status $status)" >&2
  exit 1
fi
