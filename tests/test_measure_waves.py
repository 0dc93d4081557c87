"""Waveform table reader."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.waves import crossings, read_waves

CASES = Path(__file__).resolve().parent / "cases" / "measure"
HEADER = " time            v(cmp_in)       THERM3          v(tap3)        \n"
ROWS = [
    " 0.00000000e+00  6.00000000e-01  0.00000000e+00  7.20000000e-01 \n",
    " 1.00000000e-10  8.00000000e-01  6.00000000e-01  7.20000000e-01 \n",
    " 2.00000000e-10  8.00000000e-01  1.20000000e+00  7.20000000e-01 \n",
]


def write(tmp_path, lines):
    path = tmp_path / "waves.txt"
    path.write_text("".join(lines))
    return path


def test_reads_ngspice_layout(tmp_path):
    print("reading a table in the wrdata layout")
    waves = read_waves(write(tmp_path, [HEADER] + ROWS))
    assert list(waves.time) == [0.0, 1e-10, 2e-10]
    assert list(waves.column("cmp_in")) == [0.6, 0.8, 0.8]
    assert list(waves.column("V(THERM3)")) == [0.0, 0.6, 1.2]
    assert waves.column("Tap3")[1] == 0.72
    assert waves.value_at("therm3", 0.5e-10) == pytest.approx(0.3)


def test_trailing_blank_lines_allowed(tmp_path):
    print("blank lines after the last row")
    waves = read_waves(write(tmp_path, [HEADER] + ROWS + ["\n", "  \n"]))
    assert len(waves.time) == 3


@pytest.mark.parametrize("lines, message", [
    ([], "no header"),
    ([HEADER], "fewer than two rows"),
    ([HEADER, ROWS[0]], "fewer than two rows"),
    (ROWS, "not time"),
    ([HEADER, ROWS[0], ROWS[1][:40] + "\n", ROWS[2]], "has 3 values"),
    ([HEADER, ROWS[0], ROWS[1].rstrip() + "  1.0\n", ROWS[2]], "has 5 values"),
    ([HEADER, ROWS[0], ROWS[1].replace("8.00000000e-01", "8.0000000Oe-01", 1), ROWS[2]], "not a number"),
    ([HEADER, ROWS[0], ROWS[1].replace("6.00000000e-01", "nan", 1), ROWS[2]], "nan"),
    ([HEADER, ROWS[0], ROWS[1].replace("6.00000000e-01", "inf", 1), ROWS[2]], "inf"),
    ([HEADER, ROWS[0], ROWS[1], ROWS[1]], "does not increase"),
    ([HEADER, ROWS[0], ROWS[2], ROWS[1]], "does not increase"),
    ([HEADER, ROWS[0], "\n", ROWS[1], ROWS[2]], "has 0 values"),
    ([" time  v(cmp_in)  time  v(tap3)\n", " 0 1 0 1\n", " 1 1 1 1\n"], "more than one time"),
])
def test_garbled_tables_raise(tmp_path, lines, message):
    print(f"garbled table, expecting: {message}")
    with pytest.raises(MeasureError, match=message):
        read_waves(write(tmp_path, lines))


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_waves(tmp_path / "absent.txt")


def test_missing_and_ambiguous_columns_raise(tmp_path):
    print("columns that are absent or named twice")
    waves = read_waves(write(tmp_path, [HEADER] + ROWS))
    with pytest.raises(MeasureError, match="missing column.*therm4"):
        waves.require(["cmp_in", "therm4"])
    with pytest.raises(MeasureError, match="outside the data"):
        waves.value_at("cmp_in", 3e-10)
    doubled = read_waves(write(tmp_path, [" time v(out) out\n", " 0 0 0\n", " 1 1 1\n"]))
    with pytest.raises(MeasureError, match="more than one column"):
        doubled.column("out")


def test_crossings_interpolate_both_ways():
    print("crossings of a triangle at known times")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.5, 0.5])
    assert crossings(time, values, 0.25, 0.0, 4.0) == [(0.25, 1), (1.75, -1), (2.5, 1)]
    assert crossings(time, values, 0.25, 0.5, 4.0) == [(1.75, -1), (2.5, 1)]
    assert crossings(time, values, 0.5, 2.0, 4.0) == []
    assert crossings(time, values, 2.0, 0.0, 4.0) == []


def test_level_touched_without_crossing():
    print("a level reached and held, or touched and left, is no crossing")
    time = np.arange(5.0)
    values = np.array([0.0, 1.0, 0.0, 1.0, 2.0])
    assert crossings(time, values, 1.0, 0.0, 4.0) == [(3.0, 1)]


def test_real_ngspice_table(tmp_path):
    print("running ngspice on the wrdata probe deck")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "wrdata_probe.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "wrdata_probe.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    waves = read_waves(tmp_path / "waves.txt")
    assert [name.lower() for name in waves.names] == ["time", "v(in)", "out"]

    # the ramp crosses half way 15 ps in; the RC output follows the ramp response
    source = crossings(waves.time, waves.column("in"), 0.6, 0.0, 6e-9)
    load = crossings(waves.time, waves.column("v(out)"), 0.6, 0.0, 6e-9)
    assert source[0] == (pytest.approx(1.015e-9, abs=1e-14), 1)
    rc, ramp = 1e-9, 30e-12
    expected = 1e-9 + rc * math.log(2 * rc * (math.exp(ramp / rc) - 1) / ramp)
    assert load[0][1] == 1
    assert load[0][0] == pytest.approx(expected, abs=1e-12)
    assert [direction for _, direction in load] == [1, -1]
