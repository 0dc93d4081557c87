#!/usr/bin/env python3
# Droop logic timing and route report

import os
import re
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def flow_variables(work, names):
    # Ask the flow itself, so that the paths and Liberty match what it used
    command = [
        "make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
    ] + [f"print-{name}" for name in names]
    run = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if run.returncode != 0:
        raise ReportError(f"make print failed: {run.stderr.strip()}")

    values = {}
    for line in run.stdout.splitlines():
        name, separator, value = line.partition(":")
        if separator and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise ReportError(f"the flow gave no value for {', '.join(missing)}")
    return values


def require(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path


def corner_slacks(corner, liberty, results, work):
    environment = dict(
        os.environ,
        TIMING_LIBERTY=" ".join(str(require(Path(name))) for name in liberty),
        TIMING_ODB=str(require(results / "6_final.odb")),
        TIMING_SPEF=str(require(results / "6_final.spef")),
        TIMING_SDC=str(require(FLOW_DIR / "constraint.sdc")),
    )
    command = ["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW_DIR / "timing.tcl")]
    run = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
    log = work / f"timing_{corner}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\[ERROR", run.stdout, re.MULTILINE):
        raise ReportError(f"openroad failed at the {corner} corner, see {log}")

    # Skip the tree builder's dummy loads, whose outputs drive no net
    lines = run.stdout.splitlines()
    unannotated = []
    partial = None
    for index, line in enumerate(lines):
        if re.match(r"Found \d+ unannotated drivers", line):
            for name in lines[index + 1:]:
                if not name.startswith(" "):
                    break
                if not name.strip().startswith("clkload"):
                    unannotated.append(name.strip())
        found = re.match(r"Found (\d+) partially unannotated drivers", line)
        if found:
            partial = int(found.group(1))
    if partial is None:
        raise ReportError(f"no parasitic annotation report at the {corner} corner")
    if unannotated or partial:
        raise ReportError(
            f"{len(unannotated)} unannotated and {partial} partially annotated drivers "
            f"at the {corner} corner, see {log}")

    slacks = {}
    for check, kind in (("max", "setup"), ("min", "hold")):
        found = re.search(rf"^worst slack {check} (-?\d+(?:\.\d+)?)$", run.stdout, re.MULTILINE)
        if not found:
            raise ReportError(f"no {kind} slack read at the {corner} corner, see {log}")
        slacks[kind] = float(found.group(1))
    return slacks


def route_violations(reports, logs):
    report = require(reports / "5_route_drc.rpt")
    listed = report.read_text().count("violation type:")

    # The report is empty when the route is clean, so take the count from the log too
    counts = re.findall(r"Number of violations = (\d+)\.", require(logs / "5_2_route.log").read_text())
    if not counts:
        raise ReportError("no violation count in the detailed route log")
    if int(counts[-1]) != listed:
        raise ReportError(f"route log gives {counts[-1]} violations, the report lists {listed}")
    return listed


def cell_area(logs):
    """Standard-cell area and utilisation of the finished design, from the flow's final report."""
    found = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.$",
                       require(logs / "6_report.log").read_text(), re.MULTILINE)
    if not found:
        raise ReportError("no design area in the final report log")
    area, utilisation = found[-1]
    return float(area), float(utilisation)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: report.py WORK_DIR")
    work = Path(sys.argv[1]).resolve()

    try:
        if not os.environ.get("FLOW_HOME"):
            raise ReportError("FLOW_HOME is not set")
        variables = flow_variables(
            work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
        results = Path(variables["RESULTS_DIR"][0])
        reports = Path(variables["REPORTS_DIR"][0])
        logs = Path(variables["LOG_DIR"][0])

        # Time each corner in its own session
        slacks = {}
        for corner in CORNERS:
            print(f"report: timing the {corner} corner", flush=True)
            liberty = variables[f"{corner.upper()}_LIB_FILES"]
            slacks[corner] = corner_slacks(corner, liberty, results, work)

        print("report: counting route violations", flush=True)
        violations = route_violations(reports, logs)
        area, utilisation = cell_area(logs)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        sys.exit(1)

    # Print the figures
    for corner in CORNERS:
        print(f"setup_slack_ns_{corner} = {slacks[corner]['setup']:.3f}")
        print(f"hold_slack_ns_{corner} = {slacks[corner]['hold']:.3f}")
    print(f"setup_slack_ns = {min(slacks[corner]['setup'] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(slacks[corner]['hold'] for corner in CORNERS):.3f}")
    print(f"route_violations = {violations}")
    print(f"cell_area_um2 = {area:.0f}")
    print(f"utilisation_pct = {utilisation:.0f}")


if __name__ == "__main__":
    main()
