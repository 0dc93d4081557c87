"""Test-mode counter readout."""

import argparse
import csv
import math
from pathlib import Path

from measure import MeasureError
from measure.cli import progress, report, run, run_file
from measure.logic import binary, logic_trace
from measure.vcd import read_vcd

READOUT_HEADER = ["time_ns", "address"]
ADDRESSES = range(16)


def read_readout(path):
    """(seconds, address) pairs in time order, one for each of the sixteen counters."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: readout schedule not found")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if any(field.strip() for field in row)]
    if not rows or [field.strip().lower() for field in rows[0]] != READOUT_HEADER:
        raise MeasureError(f"{path}: header must be {','.join(READOUT_HEADER)}")

    readout = []
    for number, row in enumerate(rows[1:], start=2):
        fields = [field.strip() for field in row]
        try:
            if len(fields) != 2:
                raise ValueError
            time_ns, address = float(fields[0]), int(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: line {number} ({','.join(fields)}) not understood") from None
        if not math.isfinite(time_ns) or time_ns < 0:
            raise MeasureError(f"{path}: line {number} has time {fields[0]}")
        if address not in ADDRESSES:
            raise MeasureError(f"{path}: line {number} has address {address}, not 0 to 15")
        readout.append((time_ns * 1e-9, address))

    # check that every counter appears once
    addresses = [address for _, address in readout]
    repeated = sorted({address for address in addresses if addresses.count(address) > 1})
    missing = [address for address in ADDRESSES if address not in addresses]
    if repeated or missing:
        raise MeasureError(f"{path}: addresses repeated {repeated or 'none'}, missing {missing or 'none'}")
    return sorted(readout)


def read_counts(vcd, readout, vectors=None):
    """Count of each address, read at its time; count_addr must hold that address then."""
    address_trace = logic_trace(vcd, "count_addr", vectors)
    data_trace = logic_trace(vcd, "count_data", vectors)
    counts = {}
    for seconds, address in readout:
        tick = data_trace.tick_of(seconds)
        if tick > vcd.end_tick:
            raise MeasureError(f"{vcd.path}: ends at {vcd.end_tick * vcd.scale * 1e9:.4f} ns, "
                               f"before the readout at {seconds * 1e9:.4f} ns")
        driven = binary(address_trace, address_trace.at(tick), tick)
        if driven != address:
            raise MeasureError(f"count_addr reads {driven}, not {address}, at {seconds * 1e9:.4f} ns")
        counts[address] = binary(data_trace, data_trace.at(tick), tick)
    return counts


def good_counts(counts):
    return sum(1 for value in counts.values() if value == 1)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.counts",
        description="Test-mode counters read from a logic dump.",
    )
    parser.add_argument("--vcd", help="VCD file (default $SIGNOFF_DIR/logic.vcd)")
    parser.add_argument("--schedule", required=True, help="CSV time_ns,address")
    parser.add_argument("--in-vector", default="in", help="name of the packed input port")
    parser.add_argument("--out-vector", default="out", help="name of the packed output port")
    args = parser.parse_args(argv)

    path = run_file(args.vcd, "logic.vcd")
    progress(f"counts: schedule {args.schedule}, reading {path}")
    readout = read_readout(args.schedule)
    vcd = read_vcd(path)
    counts = read_counts(vcd, readout, {"in": args.in_vector, "out": args.out_vector})
    for address in ADDRESSES:
        progress(f"  counter {address:2} (code {address >> 1}, direction {address & 1}): {counts[address]}")
    report({"good_counts": good_counts(counts)})


if __name__ == "__main__":
    run(main)
