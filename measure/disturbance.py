"""Disturbance of a quiet node (a ladder tap or NBIAS) after each step of a schedule."""

import argparse

import numpy as np

from measure import MeasureError
from measure.cli import progress, report, run, run_file
from measure.dispersion import read_schedule
from measure.waves import read_waves

BASELINE_LEAD = 50e-12
WINDOW = 2e-9


def step_disturbance(time, values, start, window=WINDOW):
    """Peak (V) and integral (V s) of |v - v(start - 50 ps)| over the window after start."""
    if start - BASELINE_LEAD < time[0] or start + window > time[-1]:
        raise MeasureError(f"the data do not cover {start * 1e9:.3f} ns to {(start + window) * 1e9:.3f} ns")
    baseline = float(np.interp(start - BASELINE_LEAD, time, values))

    # resample the window finely so that the integral does not depend on the time steps
    grid = np.linspace(start, start + window, 2001)
    deviation = np.abs(np.interp(grid, time, values) - baseline)
    return float(deviation.max()), float(np.trapezoid(deviation, grid))


def disturbance_figures(waves, steps, node):
    """Worst peak (mV) and worst 2 ns integral (mV ns) of node over every step."""
    column = waves.column(node)
    peaks, integrals = [], []
    for step in steps:
        peak, integral = step_disturbance(waves.time, column, step.step_ns * 1e-9)
        peaks.append(peak)
        integrals.append(integral)
    if not peaks:
        raise MeasureError("the schedule has no steps")
    return {f"{node}_kick_mv": max(peaks) * 1e3, f"{node}_kick_mvns": max(integrals) * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.disturbance",
        description="Peak and 2 ns integral of a quiet node's disturbance after each step.",
    )
    parser.add_argument("--waves", help="wrdata table (default $SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--schedule", required=True, help="CSV step_ns,comparator,edge,overdrive_mv")
    parser.add_argument("--node", action="append", required=True, help="column to watch (repeatable)")
    args = parser.parse_args(argv)

    waves_path = run_file(args.waves, "waves.txt")
    steps = read_schedule(args.schedule)
    progress(f"disturbance: {len(steps)} steps in {waves_path}")
    waves = read_waves(waves_path)
    figures = {}
    for node in args.node:
        figures.update(disturbance_figures(waves, steps, node))
    report(figures)


if __name__ == "__main__":
    run(main)
