#!/usr/bin/env python3
"""Comparator model bench."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dispersion_steps  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.dispersion import Step, dispersion_figures, measure_steps, spread_ps  # noqa: E402
from measure.waves import read_waves  # noqa: E402

GRID_MV = (14, 25, 40, 70, 140, 220)
POINTS_MV = dispersion_steps.OVERDRIVES_MV
REST_MV = dispersion_steps.REST_MV
REST_NS = dispersion_steps.REST_NS
HOLD_NS = dispersion_steps.HOLD_NS
EDGE_NS = dispersion_steps.EDGE_PS * 1e-3

# Droop of 1.26 V to 0.92 V in 40 ns, as CMP_IN sees it through the 2/3 divider
RAMP_HIGH = 1.26 * 2 / 3
RAMP_LOW = 0.92 * 2 / 3
RAMP_NS = 40.0

# A 200 ps ceiling on the timestep gave delays within 3 ps of 50 ps in trial
# runs of the dispersion deck, at half the CPU time. KLU gave the same delays.
MAX_STEP = "200p"

# First-stage nodes of comparator 3, kept to explain the ramp figure
INNER_NODES = ("xc3_x", "xc3_d")

RECORDS_SEED = 20261225
MODEL_SOURCES = ["model/model_tb.sv", "model/droop_frontend_model.sv", "model/comparator_model.sv"]
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


def progress(message):
    print(message, file=sys.stderr, flush=True)


def fail(message):
    progress(f"model: {message}")
    sys.exit(1)


tap_voltage = dispersion_steps.tap_voltage


# Stimuli

def step_sequence(overdrives):
    """PWL points and steps of the dispersion bench's sequence at the given overdrives."""
    points, schedule, end_ns = dispersion_steps.build(overdrives)
    steps = [Step(round(time_ns, 6), tap, edge, float(overdrive)) for time_ns, tap, edge, overdrive in schedule]
    return points, steps, end_ns


def ramp_sequence(start_ns):
    """A droop-slope fall through every tap and the rise back, with a step 1 ns before each crossing."""
    slope = (RAMP_HIGH - RAMP_LOW) / RAMP_NS
    fall_start = start_ns + REST_NS
    rise_start = fall_start + RAMP_NS + REST_NS
    points = [(start_ns, RAMP_HIGH), (fall_start, RAMP_HIGH), (fall_start + RAMP_NS, RAMP_LOW),
              (rise_start, RAMP_LOW), (rise_start + RAMP_NS, RAMP_HIGH),
              (rise_start + RAMP_NS + HOLD_NS, RAMP_HIGH)]
    steps = [Step(round(fall_start + (RAMP_HIGH - tap_voltage(k)) / slope - 1.0, 6), k, "fall", 1.0)
             for k in range(7, -1, -1)]
    steps += [Step(round(rise_start + (tap_voltage(k) - RAMP_LOW) / slope - 1.0, 6), k, "rise", 1.0)
              for k in range(8)]
    return points, steps, rise_start + RAMP_NS + HOLD_NS


# Transistor runs

def deck(name, points, stop_ns, header, netlist, inner=()):
    pwl = "\n".join(f"+ {t:.4f}n {v:.6f}" for t, v in points)
    saved = "v(cmp_in) " + " ".join(f"v(tap{k}) v(therm{k})" for k in range(8))
    saved += "".join(f" v(xarray.{node})" for node in inner)
    return f"""Comparator array for the model: {name}
.include {header}
.include {netlist}

vdd vdda 0 {{vdd}}
vreft reft_src 0 {{vref_top}}
rreft reft_src tap7 5
vrefb refb_src 0 {{vref_bottom}}
rrefb refb_src tap0 5
ibias vdda nbias {{ibias}}

* CMP_IN through 50 ohm
vstep stim 0 pwl(
{pwl}
+ )
rstim stim cmp_in 50

xladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder
xarray cmp_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 nbias bias_ok vdda 0 comparator_array

* TDC inputs on every line
{chr(10).join(f"xtdc{k} tdc{k} therm{k} vdda 0 sg13g2_inv_1" for k in range(8))}
{chr(10).join(f"cline{k} therm{k} 0 30f" for k in range(8))}

.save {saved}
.options klu
.tran 10p {stop_ns + 1:.3f}n 0 {MAX_STEP}

.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt {saved}
quit
.endc
.end
"""


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    progress(f"model: ngspice {path.name}")
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (folder / f"{name}.txt").is_file():
        fail(f"ngspice {name} failed (status {result.returncode}), see {folder / (name + '.log')}")
    return read_waves(folder / f"{name}.txt")


# Table

def ideal_step_delay(delay_ns, overdrive_mv):
    """Refer a delay to an ideal step: the 30 ps edge reaches its overdrive after the crossing."""
    after_crossing = EDGE_NS * overdrive_mv / (overdrive_mv + REST_MV)
    return delay_ns - after_crossing / 2


def fit_t0(overdrives_mv, delays_ns):
    """Fixed part t0 of d(V) = t0 + K / V by least squares, kept 20 ps under the fastest point."""
    inverse = 1.0 / np.asarray(overdrives_mv)
    slope, intercept = np.polyfit(inverse, np.asarray(delays_ns), 1)
    return float(min(max(intercept, 0.05), min(delays_ns) - 0.02))


def write_table(path, corner, steps, delays_ns):
    lines = [
        "# Comparator delay table, generated by model/characterise.py",
        f"# Extracted comparator_array at {corner}, steps of the dispersion sequence",
        "# Delays are referred to an ideal step, in ns; overdrive in mV",
    ]
    curves = {}
    for step, delay in zip(steps, delays_ns):
        curves.setdefault((step.comparator, step.edge), []).append((step.overdrive_mv, delay))
    for (k, edge), curve in sorted(curves.items()):
        curve.sort()
        overdrives = [overdrive for overdrive, _ in curve]
        ideal = [ideal_step_delay(delay, overdrive) for overdrive, delay in curve]
        t0 = fit_t0(overdrives, ideal)
        lines.append(f"t0 {tap_voltage(k):.6f} {edge} {t0:.5f}")
        lines += [f"delay {tap_voltage(k):.6f} {edge} {overdrive:g} {delay:.5f}"
                  for overdrive, delay in zip(overdrives, ideal)]
    path.write_text("\n".join(lines) + "\n")


# Model runs

def compile_model(folder):
    binary = folder / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(ROOT / name) for name in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def run_model(folder, binary, table, name, points):
    stimulus = folder / f"{name}_stimulus.txt"
    stimulus.write_text("".join(f"{t:.6f} {v:.7f}\n" for t, v in points))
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


def input_crossing(points, level, sense, after_ns):
    """First time after after_ns that the PWL input crosses level in the given sense."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 <= after_ns or v0 == v1:
            continue
        if sense * (v0 - level) < 0 <= sense * (v1 - level):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def model_delays(points, steps, flips):
    delays = []
    for step in steps:
        sense = 1 if step.edge == "rise" else -1
        crossing = input_crossing(points, tap_voltage(step.comparator), sense, step.step_ns - 1e-6)
        if crossing is None:
            fail(f"the stimulus never crosses tap{step.comparator} for the step at {step.step_ns} ns")
        state = 1 if sense > 0 else 0
        fired = [t for k, t, value in flips if k == step.comparator and value == state and t > crossing]
        if not fired:
            fail(f"the model's comparator {step.comparator} never fires after the step at {step.step_ns} ns")
        delays.append(fired[0] - crossing)
    return delays


# Records

def run_records(folder, table):
    script = ROOT / "tb/droop_records.sh"
    if not script.is_file():
        fail(f"{script} is missing")
    out = folder / "records"
    out.mkdir(exist_ok=True)
    result = subprocess.run(["bash", str(script), str(table), str(RECORDS_SEED), str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    (folder / "records.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.startswith("records_"):
            figures[name.strip()] = float(value)
    wanted = ("records_failures", "records_crossings", "records_strobes", "records_excused_pairs")
    if result.returncode != 0 or any(name not in figures for name in wanted):
        fail(f"the droop records did not finish, see {folder / 'records.log'}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Characterise the comparator array and check the model.")
    parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not all((corner, header, netlist, vdd)):
        fail("run me from signoff: SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD are needed")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model" / corner))
    folder.mkdir(parents=True, exist_ok=True)
    vdda = float(vdd)

    # Set ngspice up for the kit in this folder
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi}/{name}.osdi\n" for name in OSDI))

    # Build the grid, the dispersion points and the droop ramp
    grid_points, grid_steps, _ = step_sequence(GRID_MV)
    grid_stop = grid_points[-1][0]
    test_points, test_steps, end_ns = step_sequence(POINTS_MV)
    ramp_points, ramp_steps, stop_ns = ramp_sequence(end_ns)
    test_points += ramp_points
    progress(f"model: {corner}, {len(grid_steps)} grid steps, {len(test_steps)} points, "
             f"{len(ramp_steps)} ramp crossings")

    # Simulate the grid and the test sequence side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        grid_job = pool.submit(simulate, folder, "grid", deck("grid", grid_points, grid_stop, header, netlist))
        test_job = pool.submit(simulate, folder, "test",
                               deck("test", test_points, stop_ns, header, netlist, INNER_NODES))
        grid_waves, test_waves = grid_job.result(), test_job.result()

    try:
        progress("model: grid delays")
        grid_delays = measure_steps(grid_waves, grid_steps, vdda)
        progress("model: point delays")
        point_delays = measure_steps(test_waves, test_steps, vdda)
        progress("model: ramp delays")
        ramp_delays = measure_steps(test_waves, ramp_steps, vdda, input_limit=2e-9, early=True)
    except MeasureError as error:
        fail(str(error))

    # Write the table and run the model on the same stimulus
    table = folder / "comparator.tbl"
    write_table(table, corner, grid_steps, [delay * 1e9 for delay in grid_delays])
    binary = compile_model(folder)
    flips = run_model(folder, binary, table, "test", test_points)
    model_points = model_delays(test_points, test_steps, flips)
    model_ramp = model_delays(test_points, ramp_steps, flips)

    progress("model: point        transistor   model")
    for step, transistor, model in zip(test_steps, point_delays, model_points):
        progress(f"  comparator {step.comparator} {step.edge:4} {step.overdrive_mv:5.0f} mV  "
                 f"{transistor * 1e9:.4f} ns  {model:.4f} ns")
    progress("model: ramp")
    for step, transistor, model in zip(ramp_steps, ramp_delays, model_ramp):
        progress(f"  comparator {step.comparator} {step.edge:4}  {transistor * 1e9:.4f} ns  {model:.4f} ns")

    # Keep every delay for the datasheet's curves
    rows = ["kind,comparator,edge,overdrive_mv,transistor_ns,model_ns"]
    rows += [f"grid,{step.comparator},{step.edge},{step.overdrive_mv:g},{delay * 1e9:.5f},"
             for step, delay in zip(grid_steps, grid_delays)]
    rows += [f"point,{step.comparator},{step.edge},{step.overdrive_mv:g},{transistor * 1e9:.5f},{model:.5f}"
             for step, transistor, model in zip(test_steps, point_delays, model_points)]
    rows += [f"ramp,{step.comparator},{step.edge},,{transistor * 1e9:.5f},{model:.5f}"
             for step, transistor, model in zip(ramp_steps, ramp_delays, model_ramp)]
    (folder / "delays.csv").write_text("\n".join(rows) + "\n")

    transistor_disp = dispersion_figures(test_steps, point_delays)["disp_ps"]
    model_disp = spread_ps([delay * 1e-9 for delay in model_points])
    point_error = max(abs(model * 1e-9 - transistor) for model, transistor in zip(model_points, point_delays))
    ramp_error = max(abs(model * 1e-9 - transistor) for model, transistor in zip(model_ramp, ramp_delays))

    # Carry the long droop records through the model and the logic
    records = run_records(folder, table)

    figures = {
        "model_disp_ps": model_disp,
        "transistor_disp_ps": transistor_disp,
        "model_error_ps": abs(model_disp - transistor_disp),
        "point_error_ps": point_error * 1e12,
        "ramp_error_ps": ramp_error * 1e12,
        "records_failures": records["records_failures"],
        "records_crossings": records["records_crossings"],
        "records_strobes": records["records_strobes"],
        "records_excused_pairs": records["records_excused_pairs"],
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            fail(f"{name} came out as {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
