#!/usr/bin/env bash
# Long droop records in Icarus
# Usage: tb/droop_records.sh TABLE_PATH SEED OUTDIR [STROBES]
set -euo pipefail

if [ "$#" -lt 3 ] || [ "$#" -gt 4 ]; then
  echo "usage: droop_records.sh TABLE_PATH SEED OUTDIR [STROBES]" >&2
  exit 1
fi

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
table="$1"
seed="$2"
out="$3"
strobes="${4:-10000}"

# Check the arguments and the tools
case "$table" in
  /*) ;;
  *) table="$PWD/$table" ;;
esac
if [ ! -f "$table" ]; then
  echo "droop_records: comparator table $table not found" >&2
  exit 1
fi
if ! [[ "$seed" =~ ^[0-9]+$ ]] || ! [[ "$strobes" =~ ^[0-9]+$ ]]; then
  echo "droop_records: seed and strobes must be whole numbers, got '$seed' and '$strobes'" >&2
  exit 1
fi
for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "droop_records: $tool not found" >&2
    exit 1
  fi
done
mkdir -p "$out"
log="$out/droop_records.log"

# Compile
echo "droop_records: compiling into $out"
iverilog -g2012 -Wall -Wno-timescale -s droop_records_tb -o "$out/droop_records_tb.vvp" \
  "$root/tb/droop_records_tb.sv" "$root/tb/strobe_checker.sv" \
  "$root/model/droop_frontend_model.sv" "$root/model/comparator_model.sv" \
  "$root/rtl/droop_logic.sv"

# Simulate
echo "droop_records: simulating with $table, seed $seed, until $strobes strobes and crossings"
status=0
vvp -n "$out/droop_records_tb.vvp" "+table=$table" "+seed=$seed" "+target=$strobes" 2>&1 | tee "$log" || status=$?
if [ "$status" -ne 0 ]; then
  echo "droop_records: simulation failed with status $status, see $log" >&2
  exit 1
fi

# Require the figures at the end, so that a crash or a cut-off run never
# passes. The figures themselves are judged by the caller.
figures="records_grazes records_latency_min_ps records_latency_max_ps records_excused_pairs records_failures"
figures="$figures records_crossings records_strobes"
if [ "$(tail -n 7 "$log" | cut -d' ' -f1 | tr '\n' ' ')" != "$figures " ] ||
   [ "$(tail -n 7 "$log" | grep -Ec '^records_[a-z_]+ = -?[0-9]+(\.[0-9]+)?$')" -ne 7 ] ||
   [ "$(grep -Ec '^[A-Za-z_][A-Za-z0-9_]* = ' "$log")" -ne 7 ]; then
  echo "droop_records: the log does not end with the seven records figures" >&2
  exit 1
fi
if grep -Eq '^(FATAL|ERROR|WARNING|VVP)' "$log"; then
  echo "droop_records: the simulator reported a problem, see $log" >&2
  exit 1
fi
