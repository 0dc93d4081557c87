"""The records' strobe checker on hand-made cases, in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_graze_excuses_only_crossings_since_the_previous_turn(tmp_path):
    print("tb/strobe_checker_test.sv: a strobe missing 200 ns before a graze of its level is counted")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    program = tmp_path / "strobe_checker_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "strobe_checker_test",
                    "-o", str(program), str(ROOT / "tb/strobe_checker_test.sv"),
                    str(ROOT / "tb/strobe_checker.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+table={ROOT / 'model/tables/tt.tbl'}"],
                            capture_output=True, text=True, check=True)
    print(result.stdout)
    lines = result.stdout.splitlines()
    assert not any(re.match(r"(FATAL|ERROR|WARNING|VVP)", line) for line in lines)
    assert [line for line in lines if line.startswith("case ")] == [
        "case 1: missing strobe 200 ns before a graze of the same level",
        "case 2: graze past trip 3 held 20 ns, no strobe",
        "case 3: rise past trip 3 by 20 mV and back, with and without strobes",
    ]
    assert len([line for line in lines if line.startswith("  pass  ")]) == 4
    assert lines[-1] == "wrong_cases = 0"
