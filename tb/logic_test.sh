#!/usr/bin/env bash
# Droop logic testbench in Icarus
# Usage: tb/logic_test.sh [+table=PATH]
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$build"
log="$build/droop_logic_tb.log"

# Pick the comparator table
table="$root/model/tables/tt.tbl"
for argument in "$@"; do
  case "$argument" in
    +table=*) table="${argument#+table=}" ;;
    *)
      echo "logic_test: unknown argument $argument" >&2
      exit 1
      ;;
  esac
done
case "$table" in
  /*) ;;
  *) table="$PWD/$table" ;;
esac
if [ ! -f "$table" ]; then
  echo "logic_test: comparator table $table not found" >&2
  exit 1
fi

# Check the tools
for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "logic_test: $tool not found" >&2
    exit 1
  fi
done

# Compile
echo "logic_test: compiling into $build"
iverilog -g2012 -Wall -Wno-timescale -s droop_logic_tb -o "$build/droop_logic_tb.vvp" \
  "$root/tb/droop_logic_tb.sv" "$root/tb/strobe_checker.sv" \
  "$root/model/droop_frontend_model.sv" "$root/model/comparator_model.sv" \
  "$root/rtl/droop_logic.sv"

# Simulate
echo "logic_test: simulating with $table"
status=0
vvp -n "$build/droop_logic_tb.vvp" "+table=$table" 2>&1 | tee "$log" || status=$?
if [ "$status" -ne 0 ]; then
  echo "logic_test: simulation failed with status $status, see $log" >&2
  exit 1
fi

# Require the two summary lines at the end and no other figure, so that a
# crash or a cut-off run never passes. The failures figure is judged by signoff.
if ! tail -n 2 "$log" | head -n 1 | grep -Eq '^failures = [0-9]+$' ||
   ! tail -n 1 "$log" | grep -Eq '^checked = [0-9]+$'; then
  echo "logic_test: the log does not end with failures = N and checked = N" >&2
  exit 1
fi
if [ "$(grep -Ec '^[A-Za-z_][A-Za-z0-9_]* = ' "$log")" -ne 2 ]; then
  echo "logic_test: unexpected figure lines in $log" >&2
  exit 1
fi
if grep -Eq '^(FATAL|ERROR|WARNING|VVP)' "$log"; then
  echo "logic_test: the simulator reported a problem, see $log" >&2
  exit 1
fi
