"""Command-line helpers."""

import math
import os
import sys
from pathlib import Path

from measure import MeasureError


def progress(message):
    print(message, file=sys.stderr, flush=True)


def run_file(given, name):
    """Path given on the command line, or name in the run folder $SIGNOFF_DIR."""
    if given:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"no file given and SIGNOFF_DIR is not set to find {name}")
    return Path(folder) / name


def supply(given):
    """Supply in volts from the command line, or from $SIGNOFF_VDD."""
    if given is None:
        given = os.environ.get("SIGNOFF_VDD")
        if given is None:
            raise MeasureError("no --vdda given and SIGNOFF_VDD is not set")
    try:
        volts = float(given)
    except ValueError:
        raise MeasureError(f"supply {given!r} is not a number") from None
    if not math.isfinite(volts) or volts <= 0:
        raise MeasureError(f"supply {given!r} is not a positive voltage")
    return volts


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def run(main):
    """Run main, turning a measurement error into a message and exit status 1."""
    try:
        main()
    except MeasureError as error:
        progress(f"error: {error}")
        sys.exit(1)
