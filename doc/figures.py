#!/usr/bin/env python3
"""Datasheet figures."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.logic import join_bits  # noqa: E402
from measure.vcd import read_vcd  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


def progress(message):
    print(message, flush=True)


def need(path):
    if not path.is_file():
        sys.exit(f"figures: {path} is missing")
    return path


def save(figure, path):
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = path.stat().st_size
    progress(f"figures: wrote {path} ({size // 1024} kB)")
    if size > 150 * 1024:
        sys.exit(f"figures: {path} is over 150 kB")


# Delay against overdrive, from the model bench's transistor runs

def delay_curves(run, label, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        table = need(run / "spec/model" / corner / "delays.csv")
        rows = [row for row in csv.DictReader(open(table)) if row["kind"] in ("grid", "point")]
        for edge, style in (("rise", "-"), ("fall", "--")):
            by_overdrive = {}
            for row in rows:
                if row["edge"] == edge:
                    by_overdrive.setdefault(float(row["overdrive_mv"]), []).append(float(row["transistor_ns"]))
            overdrives = sorted(by_overdrive)
            mean = [np.mean(by_overdrive[v]) for v in overdrives]
            axes.plot(overdrives, mean, style, marker="o", markersize=3, color=COLOURS[corner],
                      label=f"{corner} {edge}")
    axes.set_xscale("log")
    axes.set_xticks([14, 20, 30, 50, 100, 200], ["14", "20", "30", "50", "100", "200"])
    axes.minorticks_off()
    axes.set_xlabel("overdrive at the comparator input (mV)")
    axes.set_ylabel("delay to THERMk at VDDA/2 (ns)")
    axes.set_title("Extracted array, mean of TAP0, TAP3 and TAP7", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.text(0.01, 0.01, label, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "datasheet_delay.png")


# Droop transient with the thermometer lines and strobes

def droop_transient(run, label, out):
    folder = run / "spec/droop/tt"
    deck = need(folder / "run.sp").read_text()
    params = {name: float(value) for name, value in re.findall(r"^\.param (\w+)=([0-9.]+)n\s*$", deck, re.M)}
    for name in ("settle", "fall_ns", "rise_ns", "after"):
        if name not in params:
            sys.exit(f"figures: {folder / 'run.sp'} has no .param {name}")
    settle, fall, rise, after = (params[name] for name in ("settle", "fall_ns", "rise_ns", "after"))
    start, stop = settle - 20, settle + fall + rise + 40

    vcd = read_vcd(need(folder / "logic.vcd"))
    strobes = []
    for line in need(folder / "post.log").read_text().splitlines():
        match = re.match(r"\s+([0-9.]+) ns\s+code (\d)\s+direction (\d)", line)
        if match:
            strobes.append((float(match.group(1)), int(match.group(2)), int(match.group(3))))
    if not strobes:
        sys.exit(f"figures: no strobes listed in {folder / 'post.log'}")

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 3, 1.4]})
    time = [0, settle, settle + fall, settle + fall + rise, settle + fall + rise + after]
    rail = [1.26, 1.26, 0.92, 1.26, 1.26]
    top.plot(time, rail, color="black")
    for k in range(8):
        top.axhline(0.96 + 0.04 * k, color="grey", linewidth=0.5, linestyle=":")
    top.set_ylabel("RAIL (V)")
    top.set_title("Droop at tt: 1.26 V to 0.92 V in 40 ns and back", fontsize=10)

    for k in range(8):
        line = join_bits(vcd, f"line{k}", 0, 0) if vcd.find(f"line{k}") is None else vcd.find(f"line{k}")
        times, levels = [start], [line.at(line.tick_of(start * 1e-9))]
        for seconds, value in line.events:
            if start < seconds * 1e9 < stop:
                times.append(seconds * 1e9)
                levels.append(value)
        times.append(stop)
        levels.append(levels[-1])
        middle.step(times, [k + (0.8 if value == "1" else 0.0) for value in levels], where="post",
                    color="tab:blue")
    middle.set_yticks([k + 0.4 for k in range(8)], [f"THERM{k}" for k in range(8)], fontsize=7)
    middle.set_ylim(-0.3, 8.1)

    for seconds, code, direction in strobes:
        if start <= seconds <= stop:
            bottom.vlines(seconds, 0, 1, color="tab:red" if direction == 0 else "tab:green")
            bottom.text(seconds, 1.05, str(code), fontsize=6, ha="center")
    bottom.set_ylim(0, 1.4)
    bottom.set_yticks([])
    bottom.set_ylabel("STROBE\nand CODE", fontsize=8)
    bottom.set_xlabel("time (ns); falling strobes red, rising green")
    bottom.set_xlim(start, stop)
    figure.text(0.01, 0.01, label, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "datasheet_droop.png")


# Offset histogram of the mismatch samples

def offset_histogram(run, label, out):
    samples = sorted((run / "spec/offset").glob("tt_sample_*"))
    if not samples:
        sys.exit(f"figures: no offset samples under {run / 'spec/offset'}")
    offsets, rails = [], []
    for folder in samples:
        text = need(folder / "run.log").read_text()
        values = dict(re.findall(r"^(offset_mv|rail_offset_mv)\s*=\s*(\S+)", text, re.M))
        if len(values) != 2:
            sys.exit(f"figures: {folder / 'run.log'} lacks offset_mv or rail_offset_mv")
        offsets.append(float(values["offset_mv"]))
        rails.append(float(values["rail_offset_mv"]))
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    bins = np.arange(-20, 20.5, 1.0)
    axes.hist(offsets, bins=bins, alpha=0.7, label=f"at the comparator, sigma {np.std(offsets, ddof=1):.2f} mV")
    axes.hist(rails, bins=bins, alpha=0.5, label=f"referred to the rail, sigma {np.std(rails, ddof=1):.2f} mV")
    axes.set_xlabel("offset at threshold 3 (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(samples)} fixed-seed mismatch samples at tt", fontsize=10)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, label, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "datasheet_offset.png")


# Line latency against rail slope, from the model bench's test ramps

def latency_curves(run, label, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in ("tt", "ss_cold"):
        table = need(run / "spec/model" / corner / "delays.csv")
        rows = [row for row in csv.DictReader(open(table)) if row["kind"] == "ramp"]
        if not rows:
            sys.exit(f"figures: {table} has no ramp rows")
        for edge, style in (("fall", "-"), ("rise", "--")):
            by_slope = {}
            for row in rows:
                if row["edge"] == edge:
                    by_slope.setdefault(float(row["slope_mv_ns"]), []).append(float(row["transistor_ns"]))
            slopes = sorted(by_slope)
            mean = [np.mean(by_slope[slope]) for slope in slopes]
            low = [min(by_slope[slope]) for slope in slopes]
            high = [max(by_slope[slope]) for slope in slopes]
            axes.plot(slopes, mean, style, marker="o", markersize=3, color=COLOURS[corner],
                      label=f"{corner}, rail {'falling' if edge == 'fall' else 'rising'}")
            axes.fill_between(slopes, low, high, color=COLOURS[corner], alpha=0.12)
    axes.set_xscale("log")
    axes.set_xticks([2, 5.7, 20, 100], ["2", "5.7", "20", "100"])
    axes.minorticks_off()
    axes.set_xlabel("rail slope (mV/ns)")
    axes.set_ylabel("THERMk at VDDA/2 after the rail crosses\nits nominal threshold (ns)")
    axes.set_title("Extracted array, mean and range over the eight levels", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, label, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "datasheet_latency.png")


# Threshold error of every level at every corner, as a table the datasheet includes

def threshold_table(run, label, out):
    errors = {}
    for corner in CORNERS:
        log = need(run / "spec/model" / corner / "command.log").read_text()
        found = dict(re.findall(r"^threshold(\d)_error_mv = (\S+)$", log, re.M))
        if sorted(found) != [str(k) for k in range(8)]:
            sys.exit(f"figures: {run / 'spec/model' / corner / 'command.log'} lacks a threshold error")
        errors[corner] = [float(found[str(k)]) for k in range(8)]
    lines = [f".. Generated by doc/figures.py from {label}; do not edit.", "",
             ".. list-table:: Systematic threshold error at the rail (mV)", "   :header-rows: 1", "",
             "   * - Level", "     - Threshold (V)"] + [f"     - {corner}" for corner in CORNERS]
    for k in range(8):
        lines += [f"   * - {k}", f"     - {0.96 + 0.04 * k:.2f}"]
        lines += [f"     - {errors[corner][k]:+.2f}" for corner in CORNERS]
    path = out / "datasheet_thresholds.rst"
    path.write_text("\n".join(lines) + "\n")
    progress(f"figures: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's figures from a sign-off run.")
    parser.add_argument("run", type=Path, help="the run's build/signoff/droop_monitor folder")
    parser.add_argument("--label", required=True, help="the run's name, printed on every figure")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    progress(f"figures: from {args.run}")
    delay_curves(args.run, args.label, args.out)
    droop_transient(args.run, args.label, args.out)
    offset_histogram(args.run, args.label, args.out)
    latency_curves(args.run, args.label, args.out)
    threshold_table(args.run, args.label, args.out)


if __name__ == "__main__":
    main()
