#!/usr/bin/env python3
"""Comparator model bench."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import dispersion_steps  # noqa: E402
import fit  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.dispersion import Step, dispersion_figures, measure_steps, spread_ps  # noqa: E402
from measure.waves import crossings, read_waves  # noqa: E402

GRID_MV = (14, 25, 40, 70, 140, 220)
POINTS_MV = dispersion_steps.OVERDRIVES_MV
GRID_TAPS = dispersion_steps.TAPS
REST_NS = dispersion_steps.REST_NS
DIVIDER = 2.0 / 3.0

# Rail ramps, mV/ns: the fitting ones characterise the model, the test ones check it
FIT_SLOPES = (1.5, 12.0, 40.0)
TEST_SLOPES = (2.0, 5.7, 20.0, 100.0)
RAIL_HIGH = 1.26
RAIL_LOW = 0.92
TURN_HOLD_NS = 10.0

# A 200 ps ceiling on the timestep gave delays within 3 ps of 50 ps in trial
# runs of the dispersion deck, at half the CPU time. KLU gave the same delays.
# The decks print 12 digits, since two time points a few fs apart look alike in 9.
MAX_STEP = "200p"

# DC sweeps of CMP_IN: the whole range coarsely, the taps finely for the trips
COARSE_SWEEP = (0.25, 1.20, 0.5e-3)
FINE_SWEEP = (0.60, 0.87, 0.05e-3)

# A ramp's fit window opens this far before the trip
RAMP_LEAD_VOLTS = 0.03
WINDOW_AFTER = 0.3e-9

RECORDS_SEED = 20261225
RECORDS_STROBES = 10000
MODEL_SOURCES = ["model/model_tb.sv", "model/droop_frontend_model.sv", "model/comparator_model.sv"]
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


def progress(message):
    print(message, file=sys.stderr, flush=True)


def fail(message):
    progress(f"model: {message}")
    sys.exit(1)


tap_voltage = dispersion_steps.tap_voltage


def inner_nodes(comparators, names=("x", "d", "xcore_y")):
    return [f"xc{k}_{name}" for k in comparators for name in names]


# Stimuli

def step_sequence(overdrives):
    """PWL points and steps of the dispersion bench's sequence at the given overdrives."""
    points, schedule, end_ns = dispersion_steps.build(overdrives)
    steps = [Step(round(time_ns, 6), tap, edge, float(overdrive)) for time_ns, tap, edge, overdrive in schedule]
    return points, steps, end_ns


def ramp_sequence(slopes):
    """Rail ramps of each slope (mV/ns) down through every tap and back, held at each turn, at CMP_IN."""
    high, low = RAIL_HIGH * DIVIDER, RAIL_LOW * DIVIDER
    time_ns = REST_NS
    points = [(0.0, high), (time_ns, high)]
    turns = []
    for slope in slopes:
        span = (RAIL_HIGH - RAIL_LOW) / (slope * 1e-3)
        turns.append((time_ns, slope, "fall"))
        time_ns += span
        points.append((time_ns, low))
        time_ns += TURN_HOLD_NS
        points.append((time_ns, low))
        turns.append((time_ns, slope, "rise"))
        time_ns += span
        points.append((time_ns, high))
        time_ns += TURN_HOLD_NS
        points.append((time_ns, high))
    return points, turns, time_ns


# Transistor runs

def header(title, header_path, netlist):
    return f"""Comparator array for the model: {title}
.include {header_path}
.include {netlist}

vdd vdda 0 {{vdd}}
vreft reft_src 0 {{vref_top}}
rreft reft_src tap7 5
vrefb refb_src 0 {{vref_bottom}}
rrefb refb_src tap0 5
ibias vdda nbias {{ibias}}
"""


ARRAY = """
xladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder
xarray cmp_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 nbias bias_ok vdda 0 comparator_array

* TDC inputs on every line
""" + "\n".join(f"xtdc{k} tdc{k} therm{k} vdda 0 sg13g2_inv_1" for k in range(8)) + "\n" + \
    "\n".join(f"cline{k} therm{k} 0 30f" for k in range(8)) + "\n"


def transient_deck(name, points, stop_ns, header_path, netlist, inner):
    pwl = "\n".join(f"+ {t:.4f}n {v:.6f}" for t, v in points)
    saved = "v(cmp_in) " + " ".join(f"v(tap{k}) v(therm{k})" for k in range(8))
    saved += "".join(f" v(xarray.{node})" for node in inner)
    return header(name, header_path, netlist) + f"""
* CMP_IN through 50 ohm
vstep stim 0 pwl(
{pwl}
+ )
rstim stim cmp_in 50
{ARRAY}
.save {saved}
.options klu
.tran 10p {stop_ns + 1:.3f}n 0 {MAX_STEP}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata {name}.txt {saved}
quit
.endc
.end
"""


def dc_deck(header_path, netlist):
    saved = "v(cmp_in) " + " ".join(f"v(therm{k})" for k in range(8))
    saved += "".join(f" v(xarray.{node})" for node in inner_nodes(range(8)))
    sweeps = []
    for name, (start, stop, step) in (("dc_coarse", COARSE_SWEEP), ("dc_fine", FINE_SWEEP)):
        sweeps.append(f"dc vstep {start} {stop} {step}\nwrdata {name}.txt {saved}")
    return header("dc", header_path, netlist) + f"""
* CMP_IN through 50 ohm
vstep stim 0 0.6
rstim stim cmp_in 50
{ARRAY}
.save {saved}
.options klu

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
{chr(10).join(sweeps)}
quit
.endc
.end
"""


def simulate(folder, name, text, outputs):
    path = folder / f"{name}.sp"
    path.write_text(text)
    progress(f"model: ngspice {path.name}")
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    missing = [output for output in outputs if not (folder / output).is_file()]
    if result.returncode != 0 or missing:
        fail(f"ngspice {name} failed (status {result.returncode}), see {folder / (name + '.log')}")
    progress(f"model: ngspice {path.name} done")


def read_sweep(path):
    """Columns of a wrdata table of a DC sweep, by vector name."""
    lines = Path(path).read_text().splitlines()
    names = [name.lower() for name in lines[0].split()] if lines else []
    if len(names) < 2:
        fail(f"{path}: no header line")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        fail(f"{path}: a value is not a number")
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10 or not np.all(np.isfinite(data)):
        fail(f"{path}: the table is short or garbled")
    return {name: data[:, index] for index, name in enumerate(names)}


# First stage at rest and the trips

class Comparator(NamedTuple):
    trip: float
    offset: float
    curve: fit.Curve


def column(sweep, node):
    key = f"v(xarray.{node})"
    if key not in sweep:
        fail(f"the sweep has no {key}")
    return sweep[key]


def level_crossing(x, y, level):
    """x where y first crosses level upwards, by linear interpolation, or None."""
    for when, direction in crossings(x, y, level, x[0], x[-1]):
        if direction > 0:
            return when
    return None


def comparators_at_rest(coarse, fine, vdda):
    """Each comparator's trip (THERM at half supply) from the fine sweep, and its rest curve from both."""
    result = []
    for k in range(8):
        line = fine[f"v(therm{k})"]
        trip = level_crossing(fine["v(cmp_in)"], line, vdda / 2)
        if trip is None:
            fail(f"therm{k} never crosses VDDA/2 in the fine sweep")
        u_fine = column(fine, f"xc{k}_x") - column(fine, f"xc{k}_d")
        offset = float(np.interp(trip, fine["v(cmp_in)"], u_fine))

        # merge the sweeps: the fine one wherever it reaches
        vin_coarse = coarse["v(cmp_in)"]
        outside = (vin_coarse < fine["v(cmp_in)"][0]) | (vin_coarse > fine["v(cmp_in)"][-1])
        vin = np.concatenate([vin_coarse[outside], fine["v(cmp_in)"]])
        u = np.concatenate([(column(coarse, f"xc{k}_x") - column(coarse, f"xc{k}_d"))[outside], u_fine])
        y = np.concatenate([column(coarse, f"xc{k}_xcore_y")[outside], column(fine, f"xc{k}_xcore_y")])
        order = np.argsort(vin)
        result.append(Comparator(trip, offset, fit.Curve(vin[order] - trip, u[order] - offset, y[order])))
    return result


# Fit events

class Event(NamedTuple):
    comparator: int
    sense: int
    time: np.ndarray
    vid: np.ndarray
    u_start: float
    level_times: np.ndarray
    line_time: float


def line_time(waves, k, sense, start, stop, vdda):
    """First crossing of THERMk through VDDA/2 in the given sense between start and stop (s)."""
    for when, direction in crossings(waves.time, waves.column(f"therm{k}"), vdda / 2, start, stop):
        if direction == sense:
            return when
    return None


def make_event(waves, comparator, k, sense, start, stop, vdda, from_rest=False):
    """The model's input and the transistors' u and line from start until just after the line switches.

    A step starts the model from its own rest, as the model will be when the step comes, and a ramp
    from the transistors' u, which lags the input there.
    """
    switched = line_time(waves, k, sense, start, stop, vdda)
    if switched is None:
        fail(f"therm{k} does not switch between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    time = np.arange(start + fit.STEP, switched + WINDOW_AFTER, fit.STEP)
    u = waves.column(f"xarray.xc{k}_x") - waves.column(f"xarray.xc{k}_d") - comparator.offset
    u_here = np.interp(time, waves.time, u)
    levels = np.full(len(fit.LEVELS), np.nan)
    for row, level in enumerate(fit.LEVELS):
        reached = np.flatnonzero(sense * u_here >= level)
        if reached.size and time[reached[0]] <= switched:
            levels[row] = time[reached[0]]
    vid = np.interp(time, waves.time, waves.column("cmp_in")) - comparator.trip
    u_start = comparator.curve.rest_of(vid[0]) if from_rest else float(np.interp(start, waves.time, u))
    return Event(k, sense, time, vid, u_start, levels, switched)


def grid_events(waves, steps, comparators, vdda):
    stops = [step.step_ns for step in steps[1:]] + [None]
    events = []
    for step, stop_ns in zip(steps, stops):
        k = step.comparator
        start = step.step_ns * 1e-9 - 0.3e-9
        stop = stop_ns * 1e-9 if stop_ns is not None else waves.time[-1]
        events.append(make_event(waves, comparators[k], k, 1 if step.edge == "rise" else -1, start, stop, vdda,
                                 from_rest=True))
    return events


def ramp_crossing_times(waves, comparators, k, turns):
    """Each turn's crossing of comparator k's trip by CMP_IN, with the time its fit window opens."""
    result = []
    cmp_in = waves.column("cmp_in")
    for turn_ns, slope, edge in turns:
        sense = 1 if edge == "rise" else -1
        trip = comparators[k].trip
        start = turn_ns * 1e-9
        passes = [when for when, direction in crossings(waves.time, cmp_in, trip, start, waves.time[-1])
                  if direction == sense]
        opens = [when for when, direction in
                 crossings(waves.time, cmp_in, trip - sense * RAMP_LEAD_VOLTS, start, waves.time[-1])
                 if direction == sense]
        if not passes:
            fail(f"CMP_IN never crosses comparator {k}'s trip on the {slope} mV/ns {edge}")
        result.append((slope, edge, sense, passes[0], opens[0] if opens and opens[0] < passes[0] else start))
    return result


def ramp_events(waves, comparators, turns, vdda, taps):
    events = []
    for k in taps:
        for slope, edge, sense, passes, opens in ramp_crossing_times(waves, comparators, k, turns):
            events.append(make_event(waves, comparators[k], k, sense, opens, passes + 20e-9, vdda))
    return events


# Fit and table

def fit_first(job):
    events, curves = job
    values, miller, residual = fit.fit_first_stage(events, curves)
    return values, miller, float(np.sqrt(np.mean(residual ** 2)))


def nearest_tap(k):
    """The characterised tap nearest comparator k, the upper one on a tie."""
    return min(GRID_TAPS, key=lambda tap: (abs(tap - k), -tap))


def fit_model(comparators, steps_events, ramp_fit_events):
    """Drive and Miller factor at TAP0, TAP3 and TAP7, and every comparator's second stage, both edges.

    A comparator between the characterised taps takes the drive of the nearest one, and fits its second
    stage to that tap's grid steps and its own fitting ramps. Parameters fitted at different taps are
    not blended, because the fit can reach the same delays with rather different time constants and
    levels, and a blend of two such sets matches neither.
    """
    curves = {k: comparator.curve for k, comparator in enumerate(comparators)}
    jobs, keys = [], []
    for k in GRID_TAPS:
        for sense in (1, -1):
            chosen = [event for event in steps_events + ramp_fit_events
                      if event.comparator == k and event.sense == sense]
            jobs.append((chosen, curves))
            keys.append((k, sense))
    progress(f"model: fitting the first stage, {len(jobs)} fits")
    with ProcessPoolExecutor(max_workers=3) as pool:
        firsts = dict(zip(keys, pool.map(fit_first, jobs)))

    parameters = {}
    for k in range(len(comparators)):
        tap = nearest_tap(k)
        drives = (firsts[(tap, 1)][0], firsts[(tap, -1)][0])
        millers = (firsts[(tap, 1)][1], firsts[(tap, -1)][1])
        for sense in (1, -1):
            chosen = [(event, 1.0) for event in steps_events if event.comparator == tap and event.sense == sense]
            chosen += [(event, fit.RAMP_WEIGHT) for event in ramp_fit_events
                       if event.comparator == k and event.sense == sense]
            paths = [fit.first_trajectory(event, curves[event.comparator], drives, millers) for event, _ in chosen]
            try:
                second = fit.fit_second_stage([event for event, _ in chosen], paths,
                                              [weight for _, weight in chosen])
            except ValueError as error:
                fail(f"comparator {k}: {error}")
            values, miller, rms = firsts[(tap, sense)]
            parameters[(k, sense)] = {"drive": values, "miller": miller, **second}
            progress(f"model: comparator {k} {'rise' if sense > 0 else 'fall'}: first stage of TAP{tap}, rms "
                     f"{rms:.1f} ps, Miller {miller:.3f}; second tau {second['tau'] * 1e12:.0f} ps, hold "
                     f"{second['hold'] * 1e3:.2f} mV, fire {second['fire'] * 1e3:.2f} mV, delay "
                     f"{second['delay'] * 1e12:.0f} ps + {second['slope'] * 1e6:.3f} ns / sqrt(slope in mV/ns), "
                     f"worst weighted miss {second['miss'] * 1e12:.1f} ps")
    return parameters


def write_table(path, corner, comparators, parameters):
    lines = [
        "# Comparator model table, generated by model/characterise.py",
        f"# Extracted comparator_array at {corner}",
        "# trip K VOLTS: CMP_IN at which THERMk crosses VDDA/2 in a DC sweep",
        "# curve K U_MV VREST_MV MILLER: overdrive at which u rests, and the second stage's gain",
        "# drive K EDGE OVERDRIVE_MV G_MV_PER_NS at each knot, linear between, miller K EDGE FACTOR",
        "# second K EDGE TAU_NS HOLD_MV FIRE_MV DELAY_NS SLOPE_NS: delay DELAY_NS + SLOPE_NS / sqrt(dp/dt in mV/ns)",
    ]
    for k, comparator in enumerate(comparators):
        lines.append(f"trip {k} {comparator.trip:.7f}")
        curve = comparator.curve
        lines += [f"curve {k} {u * 1e3:.1f} {vrest * 1e3:.4f} {gain:.4f}"
                  for u, vrest, gain in zip(curve.u, curve.vrest, curve.miller)]
        for sense, edge in ((1, "rise"), (-1, "fall")):
            chosen = parameters[(k, sense)]
            lines += [f"drive {k} {edge} {v * 1e3:.0f} {g * 1e-6:.4f}" for v, g in zip(fit.KNOTS, chosen["drive"])]
            lines.append(f"miller {k} {edge} {chosen['miller']:.5f}")
            lines.append(f"second {k} {edge} {chosen['tau'] * 1e9:.5f} {chosen['hold'] * 1e3:.4f} "
                         f"{chosen['fire'] * 1e3:.4f} {chosen['delay'] * 1e9:.5f} {chosen['slope'] * 1e6:.5f}")
    path.write_text("\n".join(lines) + "\n")


# Model runs

def compile_model(folder):
    binary = folder / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(ROOT / name) for name in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def thin(time_ns, volts, resolution=50e-6):
    """Points of a waveform that the model's linear playback needs to stay within resolution of it.

    A point is kept once the input has moved by the resolution, together with the point before it, so
    a rest followed by a step keeps its corner.
    """
    kept = [0]
    for index in range(1, len(volts)):
        if abs(volts[index] - volts[kept[-1]]) > resolution:
            if kept[-1] != index - 1:
                kept.append(index - 1)
            kept.append(index)
    if kept[-1] != len(volts) - 1:
        kept.append(len(volts) - 1)
    return [(time_ns[index], volts[index]) for index in kept]


def run_model(folder, binary, table, name, waves):
    """The model on the transistors' own CMP_IN; returns its flips as (line, ns, value)."""
    stimulus = folder / f"{name}_stimulus.txt"
    stimulus.write_text("".join(f"{t:.6f} {v:.7f}\n" for t, v in thin(waves.time * 1e9, waves.column("cmp_in"))))
    log = folder / f"{name}_model.txt"
    result = subprocess.run(["vvp", "-n", str(binary), f"+table={table}", f"+stimulus={stimulus}", f"+log={log}"],
                            capture_output=True, text=True)
    (folder / f"{name}_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not log.is_file() or "end " not in log.read_text():
        fail(f"model run {name} failed, see {folder / (name + '_model.log')}")
    flips = []
    for line in log.read_text().splitlines():
        fields = line.split()
        if fields[0] == "flip":
            flips.append((int(fields[1]), float(fields[2]), int(fields[3])))
        elif fields[0] != "end":
            fail(f"{log}: line '{line}' not understood")
    return flips


def model_flip(flips, k, sense, after_s, before_s):
    """Time (s) of the model's first flip of line k in the given sense within the window, or None."""
    value = 1 if sense > 0 else 0
    for line, time_ns, state in flips:
        if line == k and state == value and after_s < time_ns * 1e-9 < before_s:
            return time_ns * 1e-9
    return None


def compare_steps(waves, steps, flips, vdda, name):
    """Transistor and model line times after each step, and the transistor delays."""
    delays = measure_steps(waves, steps, vdda)
    stops = [step.step_ns * 1e-9 for step in steps[1:]] + [waves.time[-1]]
    rows = []
    for step, delay, stop in zip(steps, delays, stops):
        sense = 1 if step.edge == "rise" else -1
        start = step.step_ns * 1e-9 - 0.2e-9
        transistor = line_time(waves, step.comparator, sense, start, stop, vdda)
        model = model_flip(flips, step.comparator, sense, start, stop)
        if transistor is None or model is None:
            fail(f"{name}: line {step.comparator} does not answer the {step.edge} step at {step.step_ns} ns"
                 f" ({'transistors' if transistor is None else 'model'})")
        rows.append((step, delay, delay + model - transistor, model - transistor))
    return rows


def compare_ramps(waves, comparators, turns, flips, vdda):
    """Every test ramp crossing: slope, edge, line, and the input, transistor and model times."""
    rows = []
    cmp_in = waves.column("cmp_in")
    for k in range(8):
        for slope, edge, sense, passes, _ in ramp_crossing_times(waves, comparators, k, turns):
            start = passes - 5e-9
            stop = passes + 15e-9
            transistor = line_time(waves, k, sense, start, stop, vdda)
            model = model_flip(flips, k, sense, start, stop)
            if transistor is None or model is None:
                fail(f"ramps: line {k} does not answer the {slope} mV/ns {edge}"
                     f" ({'transistors' if transistor is None else 'model'})")
            tap = [when for when, direction in crossings(waves.time, cmp_in, tap_voltage(k), start, stop)
                   if direction == sense]
            rows.append((slope, edge, k, tap[0] if tap else passes, passes, transistor, model))
    return rows


# Records

def run_records(folder, table, seed, strobes):
    script = ROOT / "tb/droop_records.sh"
    if not script.is_file():
        fail(f"{script} is missing")
    out = folder / f"records_{seed}"
    out.mkdir(exist_ok=True)
    result = subprocess.run(["bash", str(script), str(table), str(seed), str(out), str(strobes)],
                            capture_output=True, text=True, cwd=ROOT)
    (out / "records.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.startswith("records_"):
            figures[name.strip()] = float(value)
    wanted = ("records_failures", "records_crossings", "records_strobes", "records_excused_pairs",
              "records_grazes", "records_latency_min_ps", "records_latency_max_ps")
    if result.returncode != 0 or any(name not in figures for name in wanted):
        fail(f"the droop records with seed {seed} did not finish, see {out / 'records.log'}")
    return figures


def records_figures(folder, table):
    """Two seeded records side by side, each with half the strobes, added up."""
    seeds = (RECORDS_SEED, RECORDS_SEED + 1)
    with ThreadPoolExecutor(max_workers=len(seeds)) as pool:
        runs = list(pool.map(lambda seed: run_records(folder, table, seed, RECORDS_STROBES // len(seeds)), seeds))
    figures = {name: sum(run[name] for run in runs)
               for name in ("records_failures", "records_crossings", "records_strobes", "records_excused_pairs",
                            "records_grazes")}
    figures["records_latency_ps"] = (max(run["records_latency_max_ps"] for run in runs) -
                                     min(run["records_latency_min_ps"] for run in runs))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Characterise the comparator array and check the model.")
    parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER")
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not all((corner, header_path, netlist, vdd)):
        fail("run me from signoff: SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD are needed")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model" / corner))
    folder.mkdir(parents=True, exist_ok=True)
    vdda = float(vdd)

    # Set ngspice up for the kit in this folder
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi}/{name}.osdi\n" for name in OSDI))

    # Build the grid, the fitting ramps, the dispersion points and the test ramps
    grid_points, grid_steps, grid_end = step_sequence(GRID_MV)
    fit_points, fit_turns, fit_end = ramp_sequence(FIT_SLOPES)
    test_points, test_steps, test_end = step_sequence(POINTS_MV)
    ramp_points, ramp_turns, ramp_end = ramp_sequence(TEST_SLOPES)
    progress(f"model: {corner}, {len(grid_steps)} grid steps and ramps of {FIT_SLOPES} mV/ns, "
             f"{len(test_steps)} points, test ramps of {TEST_SLOPES} mV/ns")

    # Simulate the sweeps and the four transient runs side by side
    inner_grid = inner_nodes(GRID_TAPS)
    inner_test = inner_nodes((3,), ("x", "d"))
    runs = [
        ("grid", transient_deck("grid", grid_points, grid_end, header_path, netlist, inner_grid), ["grid.txt"]),
        ("fit_ramps", transient_deck("fit_ramps", fit_points, fit_end, header_path, netlist, inner_nodes(range(8))),
         ["fit_ramps.txt"]),
        ("test", transient_deck("test", test_points, test_end, header_path, netlist, inner_test), ["test.txt"]),
        ("ramps", transient_deck("ramps", ramp_points, ramp_end, header_path, netlist, inner_test), ["ramps.txt"]),
        ("dc", dc_deck(header_path, netlist), ["dc_coarse.txt", "dc_fine.txt"]),
    ]
    with ThreadPoolExecutor(max_workers=4) as pool:
        for job in [pool.submit(simulate, folder, *run) for run in runs]:
            job.result()

    # Trips and rest curves
    comparators = comparators_at_rest(read_sweep(folder / "dc_coarse.txt"), read_sweep(folder / "dc_fine.txt"), vdda)
    progress("model: comparator  trip (V)   against its tap (mV)   u at the trip (mV)")
    for k, comparator in enumerate(comparators):
        progress(f"  {k}  {comparator.trip:.5f}  {(comparator.trip - tap_voltage(k)) * 1e3:+.2f}  "
                 f"{comparator.offset * 1e3:+.2f}")

    try:
        grid_waves = read_waves(folder / "grid.txt")
        fit_waves = read_waves(folder / "fit_ramps.txt")
        test_waves = read_waves(folder / "test.txt")
        ramp_waves = read_waves(folder / "ramps.txt")
        steps_events = grid_events(grid_waves, grid_steps, comparators, vdda)
        ramp_fit_events = ramp_events(fit_waves, comparators, fit_turns, vdda, range(8))
    except MeasureError as error:
        fail(str(error))

    # Print u's slope just after each grid step, which the pair's drive sets
    progress("model: u's slope 50 to 150 ps after each grid step (mV/ps)")
    for step in grid_steps:
        u = np.interp(step.step_ns * 1e-9 + np.array([50e-12, 150e-12]), grid_waves.time,
                      grid_waves.column(f"xarray.xc{step.comparator}_x") -
                      grid_waves.column(f"xarray.xc{step.comparator}_d"))
        progress(f"  comparator {step.comparator} {step.edge:4} {step.overdrive_mv:5.0f} mV  "
                 f"{(u[1] - u[0]) / 100e-12 * 1e-9:+.3f}")

    # Fit the model and write its table
    parameters = fit_model(comparators, steps_events, ramp_fit_events)
    table = folder / "comparator.tbl"
    write_table(table, corner, comparators, parameters)

    # Run the model on the transistors' own CMP_IN
    binary = compile_model(folder)
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {name: pool.submit(run_model, folder, binary, table, name, waves)
                for name, waves in (("grid", grid_waves), ("test", test_waves), ("ramps", ramp_waves))}
        flips = {name: job.result() for name, job in jobs.items()}

    try:
        grid_rows = compare_steps(grid_waves, grid_steps, flips["grid"], vdda, "grid")
        point_rows = compare_steps(test_waves, test_steps, flips["test"], vdda, "test")
    except MeasureError as error:
        fail(str(error))
    ramp_rows = compare_ramps(ramp_waves, comparators, ramp_turns, flips["ramps"], vdda)

    progress("model: point        transistor   model")
    for step, transistor, model, _ in point_rows:
        progress(f"  comparator {step.comparator} {step.edge:4} {step.overdrive_mv:5.0f} mV  "
                 f"{transistor * 1e9:.4f} ns  {model * 1e9:.4f} ns")
    progress("model: ramp, latency from the tap crossing   transistor   model")
    for slope, edge, k, tap, _, transistor, model in ramp_rows:
        progress(f"  {slope:5.1f} mV/ns {edge:4} comparator {k}  {(transistor - tap) * 1e9:.4f} ns  "
                 f"{(model - tap) * 1e9:.4f} ns")

    # Keep every time for the datasheet's curves
    rows = ["kind,comparator,edge,overdrive_mv,slope_mv_ns,transistor_ns,model_ns"]
    rows += [f"grid,{step.comparator},{step.edge},{step.overdrive_mv:g},,{delay * 1e9:.5f},{model * 1e9:.5f}"
             for step, delay, model, _ in grid_rows]
    rows += [f"point,{step.comparator},{step.edge},{step.overdrive_mv:g},,{delay * 1e9:.5f},{model * 1e9:.5f}"
             for step, delay, model, _ in point_rows]
    rows += [f"ramp,{k},{edge},,{slope:g},{(transistor - tap) * 1e9:.5f},{(model - tap) * 1e9:.5f}"
             for slope, edge, k, tap, _, transistor, model in ramp_rows]
    (folder / "delays.csv").write_text("\n".join(rows) + "\n")

    transistor_disp = dispersion_figures(test_steps, [delay for _, delay, _, _ in point_rows])["disp_ps"]
    model_disp = spread_ps([model for _, _, model, _ in point_rows])

    # Carry the long droop records through the model and the logic
    records = records_figures(folder, table)

    figures = {
        "model_disp_ps": model_disp,
        "transistor_disp_ps": transistor_disp,
        "model_error_ps": abs(model_disp - transistor_disp),
        "point_error_ps": max(abs(miss) for _, _, _, miss in point_rows) * 1e12,
        "ramp_error_ps": max(abs(model - transistor) for *_, transistor, model in ramp_rows) * 1e12,
        "grid_error_ps": max(abs(miss) for _, _, _, miss in grid_rows) * 1e12,
    }
    for k, comparator in enumerate(comparators):
        figures[f"threshold{k}_error_mv"] = (comparator.trip / DIVIDER - (0.96 + 0.04 * k)) * 1e3
    figures.update(records)
    for name, value in figures.items():
        if not np.isfinite(value):
            fail(f"{name} came out as {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
