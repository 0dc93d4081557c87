"""Comparator delay dispersion."""

import argparse
import csv
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure import MeasureError
from measure.cli import progress, report, run, run_file, supply
from measure.waves import crossings, read_waves

SCHEDULE_HEADER = ["step_ns", "comparator", "edge", "overdrive_mv"]
TAP_LEAD = 50e-12
SEARCH_LEAD = 0.2e-9

# The input must cross on the step's own edge. A later crossing can be the move back to
# rest before the next step, which may cross the same tap the same way.
INPUT_LIMIT = 0.5e-9


class Step(NamedTuple):
    step_ns: float
    comparator: int
    edge: str
    overdrive_mv: float


def read_schedule(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: step schedule not found")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if any(field.strip() for field in row)]
    if not rows or [field.strip().lower() for field in rows[0]] != SCHEDULE_HEADER:
        raise MeasureError(f"{path}: header must be {','.join(SCHEDULE_HEADER)}")

    # parse and check each step
    steps = []
    for number, row in enumerate(rows[1:], start=2):
        fields = [field.strip() for field in row]
        if len(fields) != len(SCHEDULE_HEADER):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, not 4")
        try:
            step = Step(float(fields[0]), int(fields[1]), fields[2].lower(), float(fields[3]))
        except ValueError:
            raise MeasureError(f"{path}: line {number} ({','.join(fields)}) not understood") from None
        if not math.isfinite(step.step_ns) or step.step_ns < 0:
            raise MeasureError(f"{path}: line {number} has step time {fields[0]}")
        if not 0 <= step.comparator <= 7:
            raise MeasureError(f"{path}: line {number} has comparator {fields[1]}, not 0 to 7")
        if step.edge not in ("rise", "fall"):
            raise MeasureError(f"{path}: line {number} has edge {fields[2]}, not rise or fall")
        if not math.isfinite(step.overdrive_mv) or step.overdrive_mv <= 0:
            raise MeasureError(f"{path}: line {number} has overdrive {fields[3]}")
        steps.append(step)
    if not steps:
        raise MeasureError(f"{path}: no steps")

    # order by time, which sets each step's search window
    steps.sort(key=lambda step: step.step_ns)
    for first, second in zip(steps, steps[1:]):
        if second.step_ns - first.step_ns <= SEARCH_LEAD * 1e9:
            raise MeasureError(f"{path}: steps at {first.step_ns} and {second.step_ns} ns are too close")
    return steps


def step_delay(waves, step, stop_ns, vdda, input_limit=INPUT_LIMIT, early=False):
    """Delay in seconds from CMP_IN crossing the tap's level to THERMk crossing VDDA/2.

    A ramp is a step whose input may take up to input_limit seconds to cross, and
    on a ramp a comparator with offset may switch early, which early=True allows.
    """
    k = step.comparator
    sense = 1 if step.edge == "rise" else -1
    side = "below" if sense > 0 else "above"
    where = f"{step.edge} step of comparator {k} at {step.step_ns} ns"
    start = step.step_ns * 1e-9 - SEARCH_LEAD
    stop = stop_ns * 1e-9 if stop_ns is not None else waves.time[-1]
    if start < waves.time[0] or step.step_ns * 1e-9 >= waves.time[-1]:
        raise MeasureError(f"{waves.path}: data does not cover the {where}")
    stop = min(stop, waves.time[-1])

    # take the reference just before the step, since the tap moves while comparators switch
    sample = step.step_ns * 1e-9 - TAP_LEAD
    level = waves.value_at(f"tap{k}", sample)
    half = vdda / 2

    # check both lines start on the near side
    if sense * (waves.value_at("cmp_in", sample) - level) >= 0:
        raise MeasureError(f"cmp_in is not {side} tap{k} ({level:.5f} V) before the {where}")
    if sense * (waves.value_at(f"therm{k}", sample) - half) >= 0:
        raise MeasureError(f"therm{k} is not {side} VDDA/2 before the {where}")

    # find the input crossing, then the line's first crossing
    time = waves.time
    inputs = [when for when, direction in crossings(time, waves.column("cmp_in"), level, start, stop)
              if direction == sense]
    if not inputs or inputs[0] > step.step_ns * 1e-9 + input_limit:
        raise MeasureError(f"cmp_in does not cross tap{k} ({level:.5f} V) on the edge of the {where}")
    lines = crossings(time, waves.column(f"therm{k}"), half, start, stop)
    if not lines:
        raise MeasureError(f"therm{k} does not cross VDDA/2 after the {where}")
    when, direction = lines[0]
    if direction != sense:
        raise MeasureError(f"therm{k} first crosses VDDA/2 the wrong way after the {where}")
    delay = when - inputs[0]
    if delay < 0 and not early:
        raise MeasureError(f"therm{k} switches {-delay * 1e12:.1f} ps before cmp_in crosses in the {where}")
    return delay


def measure_steps(waves, steps, vdda, input_limit=INPUT_LIMIT, early=False):
    waves.require(["cmp_in"] + [f"{prefix}{step.comparator}" for step in steps for prefix in ("tap", "therm")])
    stops = [step.step_ns for step in steps[1:]] + [None]
    delays = []
    for step, stop_ns in zip(steps, stops):
        delay = step_delay(waves, step, stop_ns, vdda, input_limit, early)
        progress(f"  {step.step_ns:10.3f} ns  comparator {step.comparator}  {step.edge:4}  "
                 f"{step.overdrive_mv:6.1f} mV  delay {delay * 1e9:.4f} ns")
        delays.append(delay)
    return delays


def spread_ps(values):
    return (max(values) - min(values)) * 1e12


def dispersion_figures(steps, delays):
    if len(steps) != len(delays):
        raise MeasureError(f"{len(steps)} steps but {len(delays)} delays")
    edges = {edge: [delay for step, delay in zip(steps, delays) if step.edge == edge] for edge in ("rise", "fall")}
    for edge, values in edges.items():
        if not values:
            raise MeasureError(f"the schedule has no {edge} step")
    slowest = [delay for step, delay in zip(steps, delays) if np.isclose(step.overdrive_mv, 20.0)]
    if not slowest:
        raise MeasureError("the schedule has no 20 mV step")

    figures = {
        "disp_ps": spread_ps(delays),
        "disp_rise_ps": spread_ps(edges["rise"]),
        "disp_fall_ps": spread_ps(edges["fall"]),
        "delay_20mv_ns": float(np.mean(slowest)) * 1e9,
    }

    # split by tap and edge
    for k in sorted({step.comparator for step in steps}):
        for edge in ("rise", "fall"):
            values = [delay for step, delay in zip(steps, delays) if step.comparator == k and step.edge == edge]
            if values:
                figures[f"disp_{edge}_ps_tap{k}"] = spread_ps(values)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.dispersion",
        description="Comparator delay dispersion over a step schedule.",
    )
    parser.add_argument("--waves", help="wrdata table (default $SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--schedule", required=True, help="CSV step_ns,comparator,edge,overdrive_mv")
    parser.add_argument("--vdda", help="supply in volts (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    vdda = supply(args.vdda)
    waves_path = run_file(args.waves, "waves.txt")
    progress(f"dispersion: schedule {args.schedule}")
    steps = read_schedule(args.schedule)
    progress(f"dispersion: {len(steps)} steps, waves {waves_path}, VDDA {vdda} V")
    waves = read_waves(waves_path)
    delays = measure_steps(waves, steps, vdda)
    report(dispersion_figures(steps, delays))


if __name__ == "__main__":
    run(main)
