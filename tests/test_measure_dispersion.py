"""Comparator delay measurement and dispersion figures."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.dispersion import Step, dispersion_figures, measure_steps, read_schedule
from measure.waves import read_waves

ROOT = Path(__file__).resolve().parents[1]
VDDA = 1.2
TAPS = [0.64 + k * (0.8266667 - 0.64) / 7 for k in range(8)]
EDGE = 30e-12
REST = 0.1
RETURN = 2e-9
OTHER_DELAY = 0.4e-9


def pwl_crossings(points, level):
    """(time, direction) where a piecewise-linear waveform crosses level."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def synthesize(steps, *, line_ramp=30e-12, tail=5e-9, tap_kick=0.0, final_offset=None):
    """Waves of an ideal step sequence; steps are (step_ns, comparator, edge, overdrive_mv, delay_ns)."""
    # build the input: rest beyond the tap, step with a 30 ps edge, return before the next step
    cmp_points = []
    owners = []
    for index, (step_ns, k, edge, overdrive_mv, delay_ns) in enumerate(steps):
        sense = 1 if edge == "rise" else -1
        start = step_ns * 1e-9
        rest = TAPS[k] - sense * REST
        final = TAPS[k] + sense * overdrive_mv * 1e-3
        if final_offset is not None and index == final_offset[0]:
            final = TAPS[k] + sense * final_offset[1]
        if index == 0:
            cmp_points.append((0.0, rest))
        else:
            cmp_points += [(start - RETURN, cmp_points[-1][1]), (start - RETURN + EDGE, rest)]
        cmp_points += [(start, rest), (start + EDGE, final)]
        owners.append((start, start + EDGE, k, delay_ns * 1e-9))
    end = steps[-1][0] * 1e-9 + tail
    cmp_points.append((end, cmp_points[-1][1]))

    # give each line an ideal response, delayed by the step's own delay or a fixed one
    lines = {}
    for k in range(8):
        level = VDDA if cmp_points[0][1] > TAPS[k] else 0.0
        points = [(0.0, level)]
        for when, direction in pwl_crossings(cmp_points, TAPS[k]):
            delay = OTHER_DELAY
            for first, last, owner, own_delay in owners:
                if owner == k and first <= when <= last:
                    delay = own_delay
            centre = when + delay
            points += [(centre - line_ramp / 2, level), (centre + line_ramp / 2, VDDA - level)]
            level = VDDA - level
        points.append((end, level))
        lines[k] = points

    # kick each measured tap during its own step
    taps = {k: [(0.0, TAPS[k]), (end, TAPS[k])] for k in range(8)}
    if tap_kick:
        for first, _, k, _ in owners:
            taps[k] = sorted(taps[k] + [(first + 5e-12, TAPS[k]), (first + 10e-12, TAPS[k] + tap_kick),
                                        (first + 1e-9, TAPS[k] + tap_kick), (first + 1.2e-9, TAPS[k])])

    # sample every waveform on the union of corners and a coarse grid
    grid = [t for points in [cmp_points, *lines.values(), *taps.values()] for t, _ in points]
    time = np.unique(np.round(np.concatenate([grid, np.arange(0.0, end, 100e-12), [end]]), 15))
    time = time[time <= end]

    def sample(points):
        return np.interp(time, [t for t, _ in points], [v for _, v in points])

    columns = {"time": time, "v(cmp_in)": sample(cmp_points)}
    columns.update({f"v(tap{k})": sample(taps[k]) for k in range(8)})
    columns.update({f"therm{k}": sample(lines[k]) for k in range(8)})
    return columns


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value: .12e}" for value in row) + "\n")
    return path


def write_schedule(path, steps):
    lines = ["step_ns,comparator,edge,overdrive_mv"]
    lines += [f"{step[0]},{step[1]},{step[2]},{step[3]}" for step in steps]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, steps, **options):
    waves = read_waves(write_waves(tmp_path / "waves.txt", synthesize(steps, **options)))
    schedule = read_schedule(write_schedule(tmp_path / "schedule.csv", steps))
    return schedule, measure_steps(waves, schedule, VDDA)


# a dozen steps at three taps, both edges, two overdrives, with unequal delays
SEQUENCE = [
    (10.0, 0, "rise", 20, 0.80),
    (16.0, 0, "fall", 20, 1.10),
    (22.0, 3, "rise", 20, 0.95),
    (28.0, 3, "fall", 20, 1.02),
    (34.0, 7, "rise", 20, 0.88),
    (40.0, 7, "fall", 20, 0.91),
    (46.0, 0, "rise", 200, 0.71),
    (52.0, 0, "fall", 200, 0.83),
    (58.0, 3, "rise", 200, 0.69),
    (64.0, 3, "fall", 200, 0.86),
    (70.0, 7, "rise", 200, 0.74),
    (76.0, 7, "fall", 200, 0.79),
]


def test_single_delays_exact(tmp_path):
    print("one rise of 0.8 ns and one fall of 1.1 ns")
    _, delays = run(tmp_path, [(10.0, 3, "rise", 20, 0.8), (16.0, 3, "fall", 50, 1.1)])
    assert delays == [pytest.approx(0.8e-9, abs=1e-14), pytest.approx(1.1e-9, abs=1e-14)]


def test_reference_taken_before_the_step(tmp_path):
    print("a tap kicked 8 mV during the edge must not move the reference")
    _, delays = run(tmp_path, [(10.0, 3, "rise", 20, 0.8), (16.0, 3, "fall", 20, 1.1)], tap_kick=8e-3)
    assert delays == [pytest.approx(0.8e-9, abs=1e-14), pytest.approx(1.1e-9, abs=1e-14)]


def test_sequence_figures(tmp_path):
    print("twelve steps with known delays")
    schedule, delays = run(tmp_path, SEQUENCE)
    assert np.allclose(delays, [step[4] * 1e-9 for step in SEQUENCE], rtol=0, atol=1e-14)
    figures = dispersion_figures(schedule, delays)
    assert figures["disp_ps"] == pytest.approx(1100 - 690, abs=0.01)
    assert figures["disp_rise_ps"] == pytest.approx(950 - 690, abs=0.01)
    assert figures["disp_fall_ps"] == pytest.approx(1100 - 790, abs=0.01)
    assert figures["delay_20mv_ns"] == pytest.approx((0.80 + 1.10 + 0.95 + 1.02 + 0.88 + 0.91) / 6, abs=1e-6)
    assert figures["disp_rise_ps_tap0"] == pytest.approx(800 - 710, abs=0.01)
    assert figures["disp_fall_ps_tap3"] == pytest.approx(1020 - 860, abs=0.01)
    assert figures["disp_rise_ps_tap7"] == pytest.approx(880 - 740, abs=0.01)
    assert len(figures) == 4 + 6


def test_sequence_reversed(tmp_path):
    print("the same steps in the reverse order give the same figures")
    times = [step[0] for step in SEQUENCE]
    reverse = [(time, *step[1:]) for time, step in zip(times, reversed(SEQUENCE))]
    schedule, delays = run(tmp_path, reverse)
    figures = dispersion_figures(schedule, delays)
    assert figures["disp_ps"] == pytest.approx(410, abs=0.01)
    assert figures["disp_rise_ps"] == pytest.approx(260, abs=0.01)
    assert figures["disp_fall_ps"] == pytest.approx(310, abs=0.01)


@pytest.mark.parametrize("delays", [[0.8, 1.1, 0.9, 1.0], [1.0, 0.9, 1.1, 0.8]])
def test_worst_case_picks_in_either_order(delays):
    print(f"figures from delays {delays}")
    steps = [Step(10.0 * index, 0, edge, mv) for index, (edge, mv) in
             enumerate([("rise", 20), ("fall", 20), ("rise", 100), ("fall", 100)])]
    figures = dispersion_figures(steps, [value * 1e-9 for value in delays])
    rise = [delays[0], delays[2]]
    fall = [delays[1], delays[3]]
    assert figures["disp_ps"] == pytest.approx(300, abs=1e-6)
    assert figures["disp_rise_ps"] == pytest.approx(abs(rise[0] - rise[1]) * 1000, abs=1e-6)
    assert figures["disp_fall_ps"] == pytest.approx(abs(fall[0] - fall[1]) * 1000, abs=1e-6)
    assert figures["delay_20mv_ns"] == pytest.approx((delays[0] + delays[1]) / 2, abs=1e-9)


@pytest.mark.parametrize("case, message", [
    ("line swapped", "therm3 is not below"),
    ("schedule edge swapped", "cmp_in is not above"),
    ("input short of the tap", "cmp_in does not cross"),
    ("line too slow", "does not cross VDDA/2"),
    ("line early", "before cmp_in crosses"),
    ("line wrong way first", "the wrong way"),
    ("missing tap", "missing column.*tap3"),
    ("truncated after the step", "therm3 does not cross VDDA/2"),
    ("truncated before the step", "does not cover"),
])
def test_bad_waves_raise(tmp_path, case, message):
    print(f"bad waves: {case}")
    steps = [(10.0, 3, "rise", 20, 0.8), (16.0, 3, "fall", 20, 1.1)]
    options = {}
    if case == "input short of the tap":
        options["final_offset"] = (0, -5e-3)
    if case == "line too slow":
        steps[0] = (10.0, 3, "rise", 20, 6.5)
    if case == "line early":
        steps[0] = (10.0, 3, "rise", 20, -0.01)
    columns = synthesize(steps, **options)
    if case == "line swapped":
        columns["therm3"] = VDDA - columns["therm3"]
    if case == "line wrong way first":
        columns["therm3"] = np.where(columns["time"] <= 9.8e-9, VDDA, columns["therm3"])
    if case == "missing tap":
        del columns["v(tap3)"]
    if case.startswith("truncated"):
        keep = columns["time"] < (16.5e-9 if case == "truncated after the step" else 15.9e-9)
        columns = {name: values[keep] for name, values in columns.items()}
    schedule_steps = steps
    if case == "schedule edge swapped":
        schedule_steps = [(10.0, 3, "fall", 20), (16.0, 3, "rise", 20)]
    waves = read_waves(write_waves(tmp_path / "waves.txt", columns))
    schedule = read_schedule(write_schedule(tmp_path / "schedule.csv", schedule_steps))
    with pytest.raises(MeasureError, match=message):
        measure_steps(waves, schedule, VDDA)


@pytest.mark.parametrize("text, message", [
    ("", "header must be"),
    ("time,comparator,edge,overdrive_mv\n10,3,rise,20\n", "header must be"),
    ("step_ns,comparator,edge,overdrive_mv\n", "no steps"),
    ("step_ns,comparator,edge,overdrive_mv\n10,3,up,20\n", "not rise or fall"),
    ("step_ns,comparator,edge,overdrive_mv\n10,8,rise,20\n", "not 0 to 7"),
    ("step_ns,comparator,edge,overdrive_mv\n10,3,rise,twenty\n", "not understood"),
    ("step_ns,comparator,edge,overdrive_mv\n10,3,rise\n", "has 3 fields"),
    ("step_ns,comparator,edge,overdrive_mv\nnan,3,rise,20\n", "step time"),
    ("step_ns,comparator,edge,overdrive_mv\n10,3,rise,-20\n", "overdrive"),
    ("step_ns,comparator,edge,overdrive_mv\n10,3,rise,20\n10,3,fall,20\n", "too close"),
])
def test_bad_schedules_raise(tmp_path, text, message):
    print(f"bad schedule, expecting: {message}")
    path = tmp_path / "schedule.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_schedule(path)


def test_incomplete_schedules_raise():
    print("schedules without a 20 mV step or without one edge")
    with pytest.raises(MeasureError, match="no 20 mV step"):
        dispersion_figures([Step(10.0, 0, "rise", 30), Step(20.0, 0, "fall", 30)], [1e-9, 1e-9])
    with pytest.raises(MeasureError, match="no fall step"):
        dispersion_figures([Step(10.0, 0, "rise", 20), Step(20.0, 0, "rise", 30)], [1e-9, 1e-9])


def command(tmp_path, arguments, environment=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    return subprocess.run([sys.executable, "-m", "measure.dispersion", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_figures(tmp_path):
    print("command line with explicit files, then from the run folder")
    write_waves(tmp_path / "waves.txt", synthesize(SEQUENCE))
    schedule = write_schedule(tmp_path / "schedule.csv", SEQUENCE)
    result = command(tmp_path, ["--waves", str(tmp_path / "waves.txt"), "--schedule", str(schedule),
                                "--vdda", "1.2"])
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["disp_ps"]) == pytest.approx(410, abs=0.01)
    assert float(figures["delay_20mv_ns"]) == pytest.approx(0.943333, abs=1e-5)
    assert "disp_fall_ps_tap7" in figures

    result = command(tmp_path, ["--schedule", str(schedule)],
                     {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "disp_ps = 410"


@pytest.mark.parametrize("case", ["no SIGNOFF_VDD", "no SIGNOFF_DIR", "bad supply", "garbled waves", "no schedule"])
def test_command_fails_without_figures(tmp_path, case):
    print(f"command line failure: {case}")
    columns = synthesize(SEQUENCE)
    if case == "garbled waves":
        columns["therm0"][5] = np.nan
    write_waves(tmp_path / "waves.txt", columns)
    schedule = write_schedule(tmp_path / "schedule.csv", SEQUENCE)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    arguments = ["--schedule", str(schedule)]
    if case == "no SIGNOFF_VDD":
        del environment["SIGNOFF_VDD"]
    if case == "no SIGNOFF_DIR":
        del environment["SIGNOFF_DIR"]
        arguments += ["--vdda", "1.2"]
    if case == "bad supply":
        arguments += ["--vdda", "nan"]
    if case == "no schedule":
        arguments = ["--schedule", str(tmp_path / "absent.csv")]
    result = command(tmp_path, arguments, environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error:" in result.stderr



def slow_ramp_waves(tmp_path, switch):
    """Waves of a rising input that crosses TAP3 1.5 ns after the step at 10 ns, with THERM3 switching at switch."""
    columns = synthesize([(10.0, 3, "rise", 20, 0.7)])
    time = columns["time"]
    level = TAPS[3]
    ramp = [(0.0, level - REST), (10e-9, level - REST), (11.5e-9, level), (13e-9, level + REST)]
    columns["v(cmp_in)"] = np.interp(time, [t for t, _ in ramp], [v for _, v in ramp])
    line = [(0.0, 0.0), (switch - 15e-12, 0.0), (switch + 15e-12, VDDA), (time[-1], VDDA)]
    columns["therm3"] = np.interp(time, [t for t, _ in line], [v for _, v in line])
    return read_waves(write_waves(tmp_path / "waves.txt", columns))


def test_ramp_crossing_needs_its_limit(tmp_path):
    print("a slow input crosses 1.5 ns after the step: refused as a step, taken as a ramp")
    waves = slow_ramp_waves(tmp_path, 12.2e-9)
    step = Step(10.0, 3, "rise", 20.0)
    with pytest.raises(MeasureError, match="does not cross"):
        measure_steps(waves, [step], VDDA)
    delays = measure_steps(waves, [step], VDDA, input_limit=2e-9)
    assert delays == [pytest.approx(0.7e-9, abs=1e-13)]


def test_early_switching_only_on_request(tmp_path):
    print("a line that switches 0.2 ns before the ramp crosses: refused, or -0.2 ns when early is allowed")
    waves = slow_ramp_waves(tmp_path, 11.3e-9)
    step = Step(10.0, 3, "rise", 20.0)
    with pytest.raises(MeasureError, match="before cmp_in crosses"):
        measure_steps(waves, [step], VDDA, input_limit=2e-9)
    delays = measure_steps(waves, [step], VDDA, input_limit=2e-9, early=True)
    assert delays == [pytest.approx(-0.2e-9, abs=1e-13)]
