"""VCD reader."""

import shutil
import subprocess
from pathlib import Path

import pytest

from measure import MeasureError
from measure.vcd import read_vcd

CASES = Path(__file__).resolve().parent / "cases" / "measure"
HEADER = """$timescale 1 ps $end
$var wire 1 ! clk $end
$var wire 3 # code $end
$enddefinitions $end
"""


def write(tmp_path, text):
    path = tmp_path / "logic.vcd"
    path.write_text(text)
    return path


def test_named_scalars_and_vectors():
    print("reading the hand-written dump of named signals")
    vcd = read_vcd(CASES / "named.vcd")
    assert vcd.scale == 1e-12
    clock = vcd.signal("clk")
    assert clock.events[:4] == [(0.0, "0"), (1e-9, "1"), (3e-9, "0"), (5e-9, "1")]
    assert len(clock.events) == 12

    # identifiers # and $ are value changes, not timestamps or commands
    code = vcd.signal("CODE")
    assert code.width == 3
    assert code.events == [(0.0, "000"), (1.1e-9, "111"), (pytest.approx(5.1e-9), "110"),
                           (pytest.approx(13.1e-9), "001")]
    assert [value for _, value in vcd.signal("direction").events] == ["0", "1"]
    assert vcd.signal("count_data").events == [(0.0, "xxxxxxxx"), (1.1e-9, "00000000")]
    assert vcd.end_tick == 21000


def test_sampling_before_and_at_a_tick():
    print("values just before and at a change")
    strobe = read_vcd(CASES / "named.vcd").signal("strobe")
    assert strobe.before(1100) == "0"
    assert strobe.at(1100) == "1"
    assert strobe.at(1099) == "0"
    assert strobe.before(0) is None
    assert strobe.tick_of(9.1e-9) == 9100


def test_packed_vectors_in_a_scope():
    print("reading the hand-written dump of packed ports")
    vcd = read_vcd(CASES / "packed.vcd")
    assert vcd.scale == 1e-15
    assert vcd.signal("tb.out") is vcd.signal("out")
    output = vcd.signal("out")
    assert output.width == 23
    assert output.events[1] == (pytest.approx(1.1e-9), "00000000000000000011110")
    assert vcd.signal("in").events[1] == (pytest.approx(1e-9), "00000000000000001")


@pytest.mark.parametrize("timescale, seconds", [("10 ps", 1e-11), ("1ns", 1e-9), ("100 us", 1e-4)])
def test_timescales(tmp_path, timescale, seconds):
    print(f"timescale {timescale}")
    text = HEADER.replace("1 ps", timescale) + "#0\n0!\n#3\n1!\n"
    vcd = read_vcd(write(tmp_path, text))
    assert vcd.signal("clk").events == [(0.0, "0"), (pytest.approx(3 * seconds), "1")]


def test_vector_extension_and_unknowns(tmp_path):
    print("short vector values extend with 0, x or z")
    text = HEADER + "#0\nb1 #\n#1\nbx #\n#2\nbz0 #\n#3\nB10 #\n#4\nX!\n"
    vcd = read_vcd(write(tmp_path, text))
    assert [value for _, value in vcd.signal("code").events] == ["001", "xxx", "zz0", "010"]
    assert vcd.signal("clk").events == [(4e-12, "x")]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("$timescale 1 ps $end\n$var wire 1 ! clk $end\n", "no \\$enddefinitions"),
    ("$timescale 1 ps $end\n$var wire 1 ! clk\n", "ends inside"),
    (HEADER.replace("1 ps", "3 ps"), "timescale"),
    (HEADER.replace("$timescale 1 ps $end\n", ""), "no \\$timescale"),
    ("$timescale 1 ps $end\n$enddefinitions $end\n", "no \\$var"),
    ("$timescale 1 ps $end\n$var wire one ! clk $end\n$enddefinitions $end\n", "not understood"),
    (HEADER + "#0\n0%\n", "undeclared"),
    (HEADER + "#5\n0!\n#4\n1!\n", "time goes back"),
    (HEADER + "#5a\n0!\n", "timestamp"),
    (HEADER + "#0\n2!\n", "not a timestamp or value change"),
    (HEADER + "#0\nb0101 #\n", "does not fit"),
    (HEADER + "#0\nb012 #\n", "does not fit"),
    (HEADER + "#0\n0#\n", "scalar change"),
    (HEADER + "#0\nb01", "ends inside"),
    (HEADER + "#0\nr1.5e #\n", "real change"),
    ("$timescale 1 ps $end\n$upscope $end\n", "outside any scope"),
    ("garbage\n", "unexpected"),
])
def test_garbled_dumps_raise(tmp_path, text, message):
    print(f"garbled dump, expecting: {message}")
    with pytest.raises(MeasureError, match=message):
        read_vcd(write(tmp_path, text))


def test_missing_file_and_signal(tmp_path):
    print("missing file and missing signal")
    with pytest.raises(MeasureError, match="not found"):
        read_vcd(tmp_path / "absent.vcd")
    with pytest.raises(MeasureError, match="no signal strobe"):
        read_vcd(CASES / "packed.vcd").signal("strobe")


def test_real_ngspice_dump(tmp_path):
    print("running ngspice on the eprvcd probe deck")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "eprvcd_probe.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "eprvcd_probe.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    vcd = read_vcd(tmp_path / "logic.vcd")

    # the bridged clock rises 16 ps after each 1 ns + 4 ns k
    clock = vcd.signal("dclk")
    rises = [time for time, value in clock.events if value == "1"]
    assert len(rises) == 8
    for k, time in enumerate(rises):
        assert time == pytest.approx(1.016e-9 + 4e-9 * k, abs=20e-12)

    # the flop takes data on the edge after 4 ns and drops it on the edge after 11 ns
    flop = [(time, value) for time, value in vcd.signal("q").events]
    assert [value for _, value in flop] == ["0", "1", "0", "1"]
    assert flop[1][0] == pytest.approx(5.016e-9 + 20e-12, abs=5e-12)
    assert flop[2][0] == pytest.approx(13.016e-9 + 20e-12, abs=25e-12)
    assert [value for _, value in vcd.signal("qn").events] == ["1", "0", "1", "0"]
