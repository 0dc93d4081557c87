"""Counter readout, in test mode or after a rail count."""

import argparse
import csv
import math
from pathlib import Path

from measure import MeasureError
from measure.cli import progress, report, run, run_file
from measure.logic import binary, logic_trace
from measure.vcd import read_vcd

READOUT_HEADER = ["time_ns", "address"]
EXPECTED_HEADER = READOUT_HEADER + ["expected"]
ADDRESSES = range(16)


def read_readout(path):
    """(seconds, address, expected) in time order, one for each of the sixteen counters.

    expected is None unless the schedule has a third column, expected, with the count
    that each counter should hold.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: readout schedule not found")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if any(field.strip() for field in row)]
    header = [field.strip().lower() for field in rows[0]] if rows else []
    if header not in (READOUT_HEADER, EXPECTED_HEADER):
        raise MeasureError(f"{path}: header must be {','.join(READOUT_HEADER)} "
                           f"or {','.join(EXPECTED_HEADER)}")

    readout = []
    for number, row in enumerate(rows[1:], start=2):
        fields = [field.strip() for field in row]
        try:
            if len(fields) != len(header):
                raise ValueError
            time_ns, address = float(fields[0]), int(fields[1])
            expected = int(fields[2]) if len(header) == 3 else None
        except ValueError:
            raise MeasureError(f"{path}: line {number} ({','.join(fields)}) not understood") from None
        if not math.isfinite(time_ns) or time_ns < 0:
            raise MeasureError(f"{path}: line {number} has time {fields[0]}")
        if address not in ADDRESSES:
            raise MeasureError(f"{path}: line {number} has address {address}, not 0 to 15")
        if expected is not None and not 0 <= expected <= 0xffff:
            raise MeasureError(f"{path}: line {number} expects {expected}, not 0 to 65535")
        readout.append((time_ns * 1e-9, address, expected))

    # check that every counter appears once
    addresses = [address for _, address, _ in readout]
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
    for seconds, address, _ in readout:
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


def count_errors(counts, readout):
    """Counters whose count differs from the schedule's expected one."""
    return sum(1 for _, address, expected in readout if counts[address] != expected)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.counts",
        description="Counters read from a logic dump: good_counts (counters that read one), "
                    "or count_errors when the schedule gives each counter's expected count.",
    )
    parser.add_argument("--vcd", help="VCD file (default $SIGNOFF_DIR/logic.vcd)")
    parser.add_argument("--schedule", required=True, help="CSV time_ns,address or time_ns,address,expected")
    parser.add_argument("--in-vector", default="in", help="name of the packed input port")
    parser.add_argument("--out-vector", default="out", help="name of the packed output port")
    args = parser.parse_args(argv)

    path = run_file(args.vcd, "logic.vcd")
    progress(f"counts: schedule {args.schedule}, reading {path}")
    readout = read_readout(args.schedule)
    vcd = read_vcd(path)
    counts = read_counts(vcd, readout, {"in": args.in_vector, "out": args.out_vector})
    checked = readout[0][2] is not None
    for _, address, expected in sorted(readout, key=lambda row: row[1]):
        wanted = f", expected {expected}" if checked else ""
        progress(f"  counter {address:2} (code {address >> 1}, direction {address & 1}): {counts[address]}{wanted}")
    if checked:
        report({"count_errors": count_errors(counts, readout)})
    else:
        report({"good_counts": good_counts(counts)})


if __name__ == "__main__":
    run(main)
