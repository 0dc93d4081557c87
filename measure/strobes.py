"""Strobe decoding."""

import argparse
from typing import NamedTuple

from measure import MeasureError
from measure.cli import progress, report, run, run_file
from measure.logic import binary, logic_trace
from measure.vcd import read_vcd


class Strobe(NamedTuple):
    time: float
    code: int
    direction: int


def droop_sequence(levels=8):
    """Strobes of a full droop and recovery: codes down with direction 0, then up with direction 1."""
    return [(code, 0) for code in reversed(range(levels))] + [(code, 1) for code in range(levels)]


EXPECTATIONS = {"droop": droop_sequence, "none": list}


def rising_edges(clock):
    """Ticks where the clock goes from 0 to 1; an unknown clock once running raises."""
    edges = []
    previous = None
    for tick, value in zip(clock.ticks, clock.values):
        if value not in ("0", "1"):
            if previous is not None:
                raise MeasureError(f"{clock.name} reads {value} at {tick * clock.scale * 1e9:.4f} ns")
            continue
        if previous == "0" and value == "1":
            edges.append(tick)
        previous = value
    return edges


def decode_strobes(vcd, vectors=None, start=0.0):
    """Strobes sampled at each rising clock edge from start (seconds) on."""
    clock = logic_trace(vcd, "clk", vectors)
    outputs = [logic_trace(vcd, name, vectors) for name in ("strobe", "code", "direction")]
    edges = [tick for tick in rising_edges(clock) if tick * vcd.scale >= start]
    if not edges:
        raise MeasureError(f"{vcd.path}: no rising edge of {clock.name} to sample on")

    # sample what a flip-flop on the clock would see
    strobes = []
    for tick in edges:
        strobe, code, direction = (binary(trace, trace.before(tick), tick) for trace in outputs)
        if strobe:
            strobes.append(Strobe(tick * vcd.scale, code, direction))
    progress(f"strobes: {len(edges)} clock edges sampled, {len(strobes)} strobes")
    return strobes


def strobe_errors(observed, expected):
    """Edit distance between two sequences of (code, direction)."""
    observed = [tuple(pair) for pair in observed]
    expected = [tuple(pair) for pair in expected]
    row = list(range(len(expected) + 1))
    for index, seen in enumerate(observed, start=1):
        diagonal, row[0] = row[0], index
        for column, wanted in enumerate(expected, start=1):
            diagonal, row[column] = row[column], min(
                row[column] + 1,
                row[column - 1] + 1,
                diagonal + (seen != wanted),
            )
    return row[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.strobes",
        description="Strobe count and errors from a logic dump.",
    )
    parser.add_argument("--vcd", help="VCD file (default $SIGNOFF_DIR/logic.vcd)")
    parser.add_argument("--expect", required=True, choices=sorted(EXPECTATIONS))
    parser.add_argument("--in-vector", default="in", help="name of the packed input port")
    parser.add_argument("--out-vector", default="out", help="name of the packed output port")
    parser.add_argument("--start-ns", type=float, default=0.0, help="ignore clock edges before this time")
    args = parser.parse_args(argv)

    path = run_file(args.vcd, "logic.vcd")
    progress(f"strobes: reading {path}")
    vcd = read_vcd(path)
    strobes = decode_strobes(vcd, {"in": args.in_vector, "out": args.out_vector}, args.start_ns * 1e-9)
    for strobe in strobes:
        progress(f"  {strobe.time * 1e9:10.3f} ns  code {strobe.code}  direction {strobe.direction}")
    observed = [(strobe.code, strobe.direction) for strobe in strobes]
    report({
        "strobe_count": len(strobes),
        "strobe_errors": strobe_errors(observed, EXPECTATIONS[args.expect]()),
    })


if __name__ == "__main__":
    run(main)
