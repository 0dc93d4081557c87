#!/usr/bin/env bash
# Droop logic co-simulation smoke test
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run="$root/build/cosim/smoke"

# Check the tools
for tool in make iverilog ngspice awk; do
  if ! command -v "$tool" > /dev/null; then
    echo "cosim_smoke: $tool not found" >&2
    exit 1
  fi
done

# Build the logic for d_cosim
echo "cosim_smoke: building build/cosim/droop_logic.vvp"
make --no-print-directory -C "$root" -f mk/logic.mk cosim

# Write the deck with the project's absolute path in place of $ROOT
echo "cosim_smoke: running ngspice in build/cosim/smoke"
rm -rf "$run"
mkdir -p "$run"
sed "s|\$ROOT|$root|g" "$root/tb/cosim_smoke.sp" > "$run/cosim_smoke.sp"
status=0
(cd "$run" && ngspice -b cosim_smoke.sp > run.log 2>&1) || status=$?
grep -E '^(strobe at|strobes =|clock_to_strobe =)' "$run/run.log" || true
if [ "$status" -ne 0 ]; then
  echo "cosim_smoke: ngspice failed with status $status, see $run/run.log" >&2
  exit 1
fi
if grep -q -i '^error' "$run/run.log"; then
  echo "cosim_smoke: ngspice reported an error, see $run/run.log" >&2
  exit 1
fi

# Read the strobes back from the VCD, sampled on each falling clock edge
vcd="$run/cosim_smoke.vcd"
if [ ! -s "$vcd" ]; then
  echo "cosim_smoke: $vcd missing or empty" >&2
  exit 1
fi
events=$(awk '
  $1 == "$var" { id[$5] = $4 }
  /^#/ { next }
  /^[01xXzZ]/ {
    code = substr($0, 2)
    value = substr($0, 1, 1)
    if (id["d_clk"] == code) {
      if (clock == "1" && value == "0" && strobe == "1")
        printf "%d%s ", 4 * code2 + 2 * code1 + code0, direction == "1" ? "u" : "d"
      clock = value
    }
    else if (id["d_strobe"] == code) strobe = value
    else if (id["d_code2"] == code) code2 = value
    else if (id["d_code1"] == code) code1 = value
    else if (id["d_code0"] == code) code0 = value
    else if (id["d_direction"] == code) direction = value
  }
' "$vcd")
expected="7d 6d 5d 4d 3d 2d 1d 0d 0u 1u 2u 3u 4u 5u 6u 7u "
echo "cosim_smoke: strobes in the VCD: ${events:-none}"
if [ "$events" != "$expected" ]; then
  echo "cosim_smoke: expected $expected" >&2
  exit 1
fi
echo "cosim_smoke: passed"
