"""Dispersion ratio of the comparator with and without its driving-current block."""

import argparse

from measure import MeasureError
from measure.cli import progress, report, run, run_file, supply
from measure.dispersion import dispersion_figures, measure_steps, read_schedule
from measure.waves import read_waves


def ratio_figures(with_block, without_block):
    """Figures of both variants and the ratio of their pooled dispersions."""
    if without_block["disp_ps"] <= 0:
        raise MeasureError("the comparator without the block shows no dispersion to compare with")
    figures = {"disp_ratio": with_block["disp_ps"] / without_block["disp_ps"]}
    for name in ("disp_ps", "disp_rise_ps", "disp_fall_ps", "delay_20mv_ns"):
        figures[f"{name}_block"] = with_block[name]
        figures[f"{name}_plain"] = without_block[name]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.ratio",
        description="Dispersion with the driving-current block over dispersion without it.",
    )
    parser.add_argument("--waves", help="wrdata table with the block (default $SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--plain", help="wrdata table without the block (default $SIGNOFF_DIR/waves_plain.txt)")
    parser.add_argument("--schedule", required=True, help="CSV step_ns,comparator,edge,overdrive_mv")
    parser.add_argument("--vdda", help="supply in volts (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    vdda = supply(args.vdda)
    steps = read_schedule(args.schedule)

    # measure both variants on the same schedule
    results = []
    for given, name in ((args.waves, "waves.txt"), (args.plain, "waves_plain.txt")):
        path = run_file(given, name)
        progress(f"ratio: {len(steps)} steps in {path}")
        delays = measure_steps(read_waves(path), steps, vdda)
        results.append(dispersion_figures(steps, delays))
    report(ratio_figures(*results))


if __name__ == "__main__":
    run(main)
