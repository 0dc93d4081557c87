#!/usr/bin/env python3
"""Crossing runs"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "droop_monitor.toml"
BUILD = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"
TABLE_START = ".. crossings table start"
TABLE_END = ".. crossings table end"

BENCHES = ["dispersion", "droop", "trip", "headroom", "ladder_kick", "mux_ron", "divider_current"]

# Accepted points allowed in any one analysis, about twenty times what the dispersion and
# droop benches take.
STEP_LIMIT = 400_000

# Figures shown in the document beside those that rows judge
SHOWN = {
    "dispersion": ["disp_rise_ps", "disp_fall_ps"],
    "trip": ["trip_tap0_mv", "trip_tap3_mv", "trip_tap7_mv"],
    "headroom": ["pair_margin_mv", "mirror_margin_mv", "tail_margin_mv", "x_low_rest_mv", "x_high_rest_mv", "trip_mv"],
    "ladder_kick": ["ladder_current_ua", "tap_error_mv", "tap_kick_mvns", "tap_kick_peak_mv"],
    "mux_ron": [],
    "divider_current": ["rail_current_ua", "div_ratio_error_mv", "div_tau_ns", "mux_lag_ns"],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+\w+\s*=.*)?\s*$")
ERROR = re.compile(r"^\s*(error\b.*|.*fatal error.*)$", re.IGNORECASE)


@dataclass
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    @property
    def hbt(self):
        return "wcs" if self.process == "ss" else "bcs"

    def describe(self):
        return f"{self.process} devices, {self.vdd:g} V, {self.temp:g} C, res {self.res}, cap {self.cap}"


CROSSINGS = [
    Crossing("ss_cold_fastpassives", "ss", 1.08, -20, "bcs", "bcs"),
    Crossing("ff_hot_low", "ff", 1.08, 105, "wcs", "wcs"),
    Crossing("ff_slowpassives", "ff", 1.32, -20, "wcs", "wcs"),
    Crossing("ss_hot_fastpassives", "ss", 1.08, 105, "bcs", "bcs"),
    Crossing("ss_cold_high", "ss", 1.32, -20, "wcs", "wcs"),
]


@dataclass
class Outcome:
    crossing: str
    bench: str
    figures: dict = field(default_factory=dict)
    failure: str = ""
    notes: list = field(default_factory=list)


def progress(message):
    print(message, flush=True)


# Configuration

def read_config(path):
    """The configuration with its included files merged, lists joined."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = read_config(ROOT / name)
        for key, value in other.items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = config[key] + value
            else:
                config.setdefault(key, value)
    return config


def corner_params(config):
    """The corner parameters, which must be the same at every locked corner."""
    sets = [dict(corner.get("params", {})) for corner in config.get("corner", [])]
    if not sets:
        raise SystemExit("error: the configuration has no corners to take vref_top, vref_bottom and ibias from")
    if any(one != sets[0] for one in sets):
        raise SystemExit("error: the locked corners differ in their params, so a crossing has none to take")
    return sets[0]


def bench_rows(config, bench):
    return [row for row in config.get("spec", []) if row.get("figure", "").split(".")[0] == bench]


# Deck

def kit():
    """The kit's folder under PDK_ROOT, which must be set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("error: PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    return Path(root) / "ihp-sg13g2"


def header(crossing, options, steps):
    pdk = kit()
    models = pdk / "libs.tech" / "ngspice" / "models"
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    stdcell = pdk / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    lines = [
        f"* crossing {crossing.name}: {crossing.describe()}",
        ".control",
        *(f"pre_osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")),
        "pre_set num_threads=1",
        f"stop after {steps}",
        ".endc",
        f".lib {models / 'cornerMOSlv.lib'} mos_{crossing.process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{crossing.process}",
        f".lib {models / 'cornerRES.lib'} res_{crossing.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{crossing.cap}",
        f".lib {models / 'cornerHBT.lib'} hbt_{crossing.hbt}",
        f".lib {models / 'cornerDIO.lib'} dio_{crossing.process}",
        f".include {models / 'sg13g2_bondpad.lib'}",
        f".include {stdcell}",
        f".option seed=1 {options}".rstrip(),
        f".temp {crossing.temp:g}",
    ]
    lines += [f".include {path}" for path in sorted((ROOT / "circuits").glob("*.sp"))]
    return lines


def deck_body(path, folder, seen=()):
    """The deck's lines with its includes read in, less its title and .end.

    Includes of circuits/ are left out, since the header includes every circuit once."""
    text = path.read_text(errors="replace").replace("$ROOT", str(ROOT))
    lines = text.splitlines()
    if not seen:
        lines = lines[1:]
    body = []
    for line in lines:
        match = re.match(r"""^\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.IGNORECASE)
        if line.strip().lower() == ".end":
            continue
        if not match:
            body.append(line)
            continue
        name = Path(match[1])
        included = name if name.is_absolute() else ROOT / name
        if not included.is_file():
            raise RuntimeError(f"{path} includes {match[1]}, which is not there")
        if included.parent == ROOT / "circuits" or included in seen:
            continue
        body += deck_body(included, folder, (*seen, path))
    return [link_cosim(line, folder) for line in body]


def link_cosim(line, folder):
    """Point d_cosim at a link in the run folder.

    ngspice lowers the case of a path in sim_args, so a project path with capitals would not be found."""
    match = re.search(r'(sim_args\s*=\s*\[\s*")([^"]+)(")', line)
    if not match or not Path(match[2]).is_absolute():
        return line
    link = folder / "cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(match[2])
    return line[:match.start(2)] + "./cosim.vvp" + line[match.end(2):]


def write_deck(crossing, entry, params, options, steps, folder):
    lines = header(crossing, options, steps)
    lines += deck_body(ROOT / entry["deck"], folder)
    lines += [f".param vdd={crossing.vdd:g}"] + [f".param {name}={value}" for name, value in params.items()]
    lines.append(".end")
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# Runs

def figures_in(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def run_one(crossing, bench, entry, params, options, steps):
    folder = BUILD / crossing.name / bench
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file() or old.is_symlink():
            old.unlink()
    outcome = Outcome(crossing.name, bench)
    progress(f"{crossing.name}/{bench}: running")

    # Simulate
    try:
        deck = write_deck(crossing, entry, params, options, steps, folder)
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "-n", str(deck)], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, env=os.environ | {"OPENBLAS_NUM_THREADS": "1"})
    except (OSError, RuntimeError) as error:
        outcome.failure = str(error)
        progress(f"{crossing.name}/{bench}: failed, {outcome.failure}")
        return outcome
    text = (folder / "run.log").read_text(errors="replace")
    outcome.figures = figures_in(text)
    errors = [line.strip() for line in text.splitlines() if ERROR.match(line)]
    if "condition met: stop" in text:
        outcome.failure = f"step limit: an analysis reached {steps} accepted points"
    elif errors:
        outcome.failure = f"ngspice: {errors[0]}" + (f" and {len(errors) - 1} more" if len(errors) > 1 else "")
    elif done.returncode:
        outcome.failure = f"ngspice exited with {done.returncode}"
    if "Transient op finished" in text:
        outcome.notes.append("operating point from the transient fallback")

    # Measure
    if not outcome.failure and "post" in entry:
        environment = os.environ | {
            "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": crossing.name, "SIGNOFF_PROCESS": crossing.process,
            "SIGNOFF_VDD": f"{crossing.vdd:g}", "SIGNOFF_TEMP": f"{crossing.temp:g}", "SIGNOFF_RES": crossing.res,
            "SIGNOFF_CAP": crossing.cap, "SIGNOFF_HBT": crossing.hbt, "SIGNOFF_SEED": "",
            "OPENBLAS_NUM_THREADS": "1",
        } | {f"SIGNOFF_{name.upper()}": str(value) for name, value in params.items()}
        with open(folder / "post.log", "w") as log:
            done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", entry["post"]], cwd=ROOT,
                                  stdout=subprocess.PIPE, stderr=log, text=True, env=environment)
            log.write(done.stdout)
        for name, values in figures_in(done.stdout).items():
            outcome.figures.setdefault(name, []).extend(values)
        if done.returncode:
            last = (folder / "post.log").read_text(errors="replace").strip().splitlines()
            outcome.failure = f"post exited with {done.returncode}" + (f": {last[0]}" if last else "")

    if not outcome.failure and not outcome.figures:
        outcome.failure = "no figure printed"
    status = f"failed, {outcome.failure}" if outcome.failure else f"{len(outcome.figures)} figures"
    progress(f"{crossing.name}/{bench}: {status}")
    return outcome


# Verdicts

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = " and ".join(parts)
    if row.get("corners"):
        text += f" (at {', '.join(row['corners'])} only)"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def verdict(values, row, failed):
    """pass, miss or info for every value printed under the row's figure."""
    if failed:
        return "failed run"
    if row is None:
        return "no row"
    if row.get("corners") or row.get("samples") or row.get("at"):
        return "info"
    if not values:
        return "not measured"
    good = all(math.isfinite(value) and row.get("min", -math.inf) <= value <= row.get("max", math.inf)
               for value in values)
    return "pass" if good else "miss"


def results(outcomes, config):
    """One record per figure and row it is judged by, with each failed run as a record of its own."""
    records = []
    for outcome in outcomes:
        rows = {}
        for row in bench_rows(config, outcome.bench):
            rows.setdefault(row["figure"].split(".", 1)[1], []).append(row)
        names = list(outcome.figures) + [name for name in rows if name not in outcome.figures]
        for name in names:
            values = outcome.figures.get(name, [])
            for row in rows.get(name, [None]):
                worst = worst_value(values, row)
                records.append({
                    "crossing": outcome.crossing, "bench": outcome.bench, "figure": name,
                    "value": "" if worst is None else f"{worst:.4g}",
                    "row": row["name"] if row else "", "limit": limit_text(row) if row else "",
                    "verdict": verdict(values, row, bool(outcome.failure)), "note": "; ".join(outcome.notes),
                })
        if outcome.failure:
            records.append({
                "crossing": outcome.crossing, "bench": outcome.bench, "figure": "", "value": "",
                "row": "", "limit": "", "verdict": "failed", "note": outcome.failure,
            })
    return records


def worst_value(values, row):
    if not values:
        return None
    if row and "max" in row and "min" not in row:
        return max(values)
    if row and "min" in row and "max" not in row:
        return min(values)
    return values[-1]


# Reports

def tree():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown (git not found)"
    return done.stdout.strip() if done.returncode == 0 else "unknown (git describe failed)"


def write_csv(records, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, ["crossing", "bench", "figure", "value", "row", "limit", "verdict", "note"])
        writer.writeheader()
        writer.writerows(records)


def table(records, crossings, described):
    """The figures as an rst list-table, one column a crossing, then the failed runs."""
    lines = [f"Tree: ``{described}``.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Figure", "     - Row", "     - Limit"]
    lines += [f"     - {crossing.name}" for crossing in crossings]
    judged = {(record["bench"], record["figure"]) for record in records if record["verdict"] in ("pass", "miss")}
    shown = [record for record in records
             if record["row"] and not (record["verdict"] == "info" and (record["bench"], record["figure"]) in judged)
             or not record["row"] and record["figure"] in SHOWN.get(record["bench"], [])]
    keys = list(dict.fromkeys((record["bench"], record["figure"], record["row"]) for record in shown))
    found = {(record["crossing"], record["bench"], record["figure"], record["row"]): record for record in shown}
    for bench, figure, row in keys:
        first = next(record for record in shown if (record["bench"], record["figure"], record["row"]) == (bench, figure, row))
        lines += [f"   * - {bench}", f"     - {figure}", f"     - {row or '-'}", f"     - {first['limit'] or '-'}"]
        for crossing in crossings:
            record = found.get((crossing.name, bench, figure, row))
            if record is None:
                cell = "-"
            elif record["verdict"] in ("pass", "miss", "failed run"):
                cell = f"{record['value']} {record['verdict']}".strip()
            else:
                cell = record["value"] or record["verdict"]
            lines.append(f"     - {cell}")
    failed = [record for record in records if record["verdict"] == "failed"]
    lines += ["", "Failed runs:", ""]
    lines += [f"- {record['crossing']}/{record['bench']}: {record['note']}" for record in failed] or ["- none"]
    notes = sorted({f"{record['crossing']}/{record['bench']}: {record['note']}"
                    for record in records if record["note"] and record["verdict"] != "failed"})
    if notes:
        lines += ["", "Notes:", ""] + [f"- {note}" for note in notes]
    return lines


def write_doc(path, lines):
    text = path.read_text()
    if TABLE_START not in text or TABLE_END not in text:
        raise SystemExit(f"error: {path} lacks the markers '{TABLE_START}' and '{TABLE_END}'")
    before, rest = text.split(TABLE_START, 1)
    after = rest.split(TABLE_END, 1)[1]
    path.write_text(before + TABLE_START + "\n\n" + "\n".join(lines) + "\n\n" + TABLE_END + after)


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the range crossings.")
    parser.add_argument("--crossing", action="append", choices=[crossing.name for crossing in CROSSINGS])
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    parser.add_argument("--steps", type=int, default=STEP_LIMIT, help="accepted points allowed in one analysis")
    parser.add_argument("--doc", action="store_true", help=f"write the table into {DOC.relative_to(ROOT)}")
    arguments = parser.parse_args()
    kit()
    crossings = [crossing for crossing in CROSSINGS if not arguments.crossing or crossing.name in arguments.crossing]
    benches = [bench for bench in BENCHES if not arguments.bench or bench in arguments.bench]
    if arguments.doc and (len(crossings), len(benches)) != (len(CROSSINGS), len(BENCHES)):
        raise SystemExit("error: the document takes the whole set, so --doc goes without --crossing and --bench")

    # Read the configuration
    config = read_config(CONFIG)
    entries = {entry["name"]: entry for entry in config.get("bench", [])}
    missing = [bench for bench in benches if bench not in entries or "deck" not in entries[bench]]
    if missing:
        raise SystemExit(f"error: no deck for {', '.join(missing)} in {CONFIG.relative_to(ROOT)}")
    params = corner_params(config)
    options = config.get("spice", {}).get("options", "")
    described = tree()
    progress(f"crossings: {len(crossings)} crossings, {len(benches)} benches, tree {described}")

    # Run the longest benches first
    jobs = [(crossing, bench) for bench in benches for crossing in crossings]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        outcomes = list(pool.map(lambda job: run_one(job[0], job[1], entries[job[1]], params, options, arguments.steps), jobs))
    order = [crossing.name for crossing in crossings]
    outcomes.sort(key=lambda outcome: (benches.index(outcome.bench), order.index(outcome.crossing)))

    # Record
    records = results(outcomes, config)
    write_csv(records, BUILD / "results.csv")
    lines = table(records, crossings, described)
    (BUILD / "table.rst").write_text("\n".join(lines) + "\n")
    if arguments.doc:
        write_doc(DOC, lines)
        progress(f"crossings: table written into {DOC.relative_to(ROOT)}")
    failed = [record for record in records if record["verdict"] in ("failed", "miss", "not measured")]
    progress(f"crossings: {len(outcomes)} runs, {sum(record['verdict'] == 'pass' for record in records)} rows met, "
             f"{len(failed)} missed, unmeasured or failed; see {(BUILD / 'results.csv').relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
