"""Strobe decoding and test-mode counter readout."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.counts import count_errors, good_counts, read_counts, read_readout
from measure.strobes import decode_strobes, droop_sequence, strobe_errors
from measure.vcd import read_vcd

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "measure"
PERIOD = 4e-9
FIRST_EDGE = 1e-9
OUT_FIELDS = [("count_data", 16), ("overflow", 1), ("direction", 1), ("code", 3), ("strobe", 1), ("mux_sel", 1)]
IN_FIELDS = [("count_en", 1), ("count_addr", 4), ("therm", 8), ("bias_ok", 1), ("test_en", 1), ("rst_n", 1), ("clk", 1)]
FORMS = ["named", "packed", "bits"]


def write_logic_vcd(path, changes, form):
    """Dump of the logic ports as named signals, packed in[16:0] and out[22:0], or their bit nodes."""
    widths = dict(IN_FIELDS + OUT_FIELDS)
    state = {name: "0" * width for name, width in widths.items()}
    if form == "named":
        variables = list(widths.items())
    elif form == "packed":
        variables = [("in", 17), ("out", 23)]
    else:
        variables = [(f"in{index}", 1) for index in range(17)] + [(f"out{index}", 1) for index in range(23)]
    codes = [chr(33 + index) for index in range(len(variables))]

    def current():
        packed_in = "".join(state[name] for name, _ in IN_FIELDS)
        packed_out = "".join(state[name] for name, _ in OUT_FIELDS)
        if form == "named":
            return [state[name] for name, _ in variables]
        if form == "packed":
            return [packed_in, packed_out]
        return [packed_in[16 - index] for index in range(17)] + [packed_out[22 - index] for index in range(23)]

    def dump(values, previous):
        lines = []
        for code, (_, width), value, old in zip(codes, variables, values, previous):
            if value != old:
                lines.append(f"{value}{code}" if width == 1 else f"b{value} {code}")
        return lines

    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire {width} {code} {name} $end" for code, (name, width) in zip(codes, variables)]
    lines += ["$enddefinitions $end", "$dumpvars"]
    values = current()
    lines += dump(values, [None] * len(values)) + ["$end"]
    for time in sorted({time for time, _ in changes}):
        for when, update in changes:
            if when == time:
                for name, value in update.items():
                    state[name] = value if isinstance(value, str) else format(value, f"0{widths[name]}b")
        previous, values = values, current()
        lines.append(f"#{round(time / 1e-15)}")
        lines += dump(values, previous)
    path.write_text("\n".join(lines) + "\n")
    return path


def clock(cycles):
    changes = []
    for cycle in range(cycles):
        edge = FIRST_EDGE + cycle * PERIOD
        changes += [(edge, {"clk": 1}), (edge + PERIOD / 2, {"clk": 0})]
    return changes


def strobe_changes(sequence, gap=1, lag=1e-10):
    """Registered outputs giving one strobe a clock for each pair, gap idle clocks between them."""
    changes = []
    cycle = 1
    for code, direction in sequence:
        changes.append((FIRST_EDGE + cycle * PERIOD + lag, {"strobe": 1, "code": code, "direction": direction}))
        cycle += 1
        if gap:
            changes.append((FIRST_EDGE + cycle * PERIOD + lag, {"strobe": 0}))
            cycle += gap
    if not gap:
        changes.append((FIRST_EDGE + cycle * PERIOD + lag, {"strobe": 0}))
    return changes + clock(cycle + 2)


def decode(tmp_path, changes, form, **options):
    vcd = read_vcd(write_logic_vcd(tmp_path / "logic.vcd", changes, form))
    return [(strobe.code, strobe.direction) for strobe in decode_strobes(vcd, **options)]


def test_droop_sequence():
    assert droop_sequence() == [(7, 0), (6, 0), (5, 0), (4, 0), (3, 0), (2, 0), (1, 0), (0, 0),
                                (0, 1), (1, 1), (2, 1), (3, 1), (4, 1), (5, 1), (6, 1), (7, 1)]


@pytest.mark.parametrize("name", ["named.vcd", "packed.vcd"])
def test_hand_written_dumps(name):
    print(f"decoding {name}")
    strobes = decode_strobes(read_vcd(CASES / name))
    assert [(strobe.code, strobe.direction) for strobe in strobes] == [(7, 0), (6, 0), (1, 1)]
    assert [strobe.time for strobe in strobes] == [pytest.approx(t) for t in (5e-9, 9e-9, 17e-9)]


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("gap", [0, 2])
def test_full_droop_in_every_form(tmp_path, form, gap):
    print(f"full droop, {form} signals, {gap} idle clocks between strobes")
    observed = decode(tmp_path, strobe_changes(droop_sequence(), gap), form)
    assert observed == droop_sequence()
    assert strobe_errors(observed, droop_sequence()) == 0


def test_outputs_sampled_before_the_edge(tmp_path):
    print("outputs that change on the clock edge itself are taken at the next edge")
    vcd = read_vcd(write_logic_vcd(tmp_path / "logic.vcd", strobe_changes([(7, 0), (6, 0)], lag=0.0), "named"))
    strobes = decode_strobes(vcd)
    assert [(strobe.code, strobe.direction) for strobe in strobes] == [(7, 0), (6, 0)]
    assert [strobe.time for strobe in strobes] == [pytest.approx(FIRST_EDGE + n * PERIOD) for n in (2, 4)]


@pytest.mark.parametrize("case, errors", [("missing", 1), ("extra", 1), ("wrong code", 1),
                                          ("wrong direction", 1), ("two missing", 2), ("order", 2)])
def test_errors_counted_from_a_dump(tmp_path, case, errors):
    print(f"droop with a fault: {case}")
    sequence = droop_sequence()
    if case == "missing":
        del sequence[3]
    if case == "extra":
        sequence.insert(9, (5, 1))
    if case == "wrong code":
        sequence[12] = (2, 1)
    if case == "wrong direction":
        sequence[0] = (7, 1)
    if case == "two missing":
        del sequence[7:9]
    if case == "order":
        sequence[1], sequence[2] = sequence[2], sequence[1]
    observed = decode(tmp_path, strobe_changes(sequence), "packed")
    assert observed == sequence
    assert strobe_errors(observed, droop_sequence()) == errors


def test_strobe_errors_edit_distance():
    print("edit distance in both orders")
    droop = droop_sequence()
    assert strobe_errors([], droop) == 16
    assert strobe_errors(droop, []) == 16
    assert strobe_errors([(1, 0), (2, 0), (3, 0)], []) == 3
    assert strobe_errors([(7, 0), (5, 0)], [(7, 0), (6, 0), (5, 0)]) == 1
    assert strobe_errors([(7, 0), (6, 0), (5, 0)], [(7, 0), (5, 0)]) == 1
    assert strobe_errors(droop[:8] + droop[9:] + [(0, 0)], droop) == 2
    assert strobe_errors([[7, 0]], [(7, 0)]) == 0


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("signal, value", [("code", "x10"), ("strobe", "z"), ("direction", "x")])
def test_unknown_at_a_sampled_edge_raises(tmp_path, form, signal, value):
    print(f"{signal} reads {value} at an edge, {form} signals")
    changes = strobe_changes([(7, 0), (6, 0)]) + [(FIRST_EDGE + 3 * PERIOD + 2e-10, {signal: value})]
    with pytest.raises(MeasureError, match="reads"):
        decode(tmp_path, changes, form)


def test_unknown_between_edges_and_before_start(tmp_path):
    print("unknowns that no edge samples, and edges before the start time")
    changes = strobe_changes([(7, 0), (6, 0)]) + [(FIRST_EDGE + 2 * PERIOD + 2e-10, {"count_data": "x" * 16})]
    assert decode(tmp_path, changes, "named") == [(7, 0), (6, 0)]

    early = strobe_changes([(7, 0), (6, 0)], gap=3) + [(0.0, {"code": "xxx"}), (FIRST_EDGE + 1e-10, {"code": 0})]
    with pytest.raises(MeasureError, match="reads xxx"):
        decode(tmp_path, early, "named")
    assert decode(tmp_path, early, "named", start=FIRST_EDGE + PERIOD / 2) == [(7, 0), (6, 0)]


def test_clock_going_unknown_raises(tmp_path):
    print("a clock that goes unknown once running")
    changes = strobe_changes([(7, 0)]) + [(FIRST_EDGE + 2.25 * PERIOD, {"clk": "x"})]
    with pytest.raises(MeasureError, match="reads x"):
        decode(tmp_path, changes, "bits")


def test_missing_or_malformed_signals_raise(tmp_path):
    print("dumps lacking a signal or a bit")
    text = (CASES / "named.vcd").read_text()
    path = tmp_path / "logic.vcd"
    path.write_text(text.replace("direction", "dir"))
    with pytest.raises(MeasureError, match="no signal direction"):
        decode_strobes(read_vcd(path))
    path.write_text(text.replace("$var wire 3 # code $end", "$var wire 2 # code $end").replace("b111 #", "b11 #")
                    .replace("b110 #", "b10 #"))
    with pytest.raises(MeasureError, match="2 bits wide, not 3"):
        decode_strobes(read_vcd(path))
    bits = write_logic_vcd(tmp_path / "bits.vcd", strobe_changes([(7, 0)]), "bits")
    bits.write_text(bits.read_text().replace(" out3 ", " spare "))
    with pytest.raises(MeasureError, match="out lacks bit"):
        decode_strobes(read_vcd(bits))
    with pytest.raises(MeasureError, match="no signal clk"):
        decode_strobes(read_vcd(CASES / "packed.vcd"), vectors={"in": "inputs"})


def readout_changes(counts, address_order=None):
    """Test-mode readout: address set, data 1 ns later; read 2 ns after the address."""
    changes = clock(60)
    readout = []
    for slot, address in enumerate(address_order or range(16)):
        time = 20e-9 + slot * 10e-9
        changes += [(time, {"count_addr": address}), (time + 1e-9, {"count_data": counts[address]})]
        readout.append((time + 2e-9, address))
    return changes, readout


def write_readout(path, readout):
    path.write_text("time_ns,address\n" + "".join(f"{time * 1e9:.3f},{address}\n" for time, address in readout))
    return path


COUNTS = [1, 1, 0, 1, 2, 1, 1, 1, 65535, 1, 1, 1, 300, 1, 1, 1]


@pytest.mark.parametrize("form", FORMS)
def test_good_counts_in_every_form(tmp_path, form):
    print(f"sixteen counters, {form} signals")
    order = [5, 3, 0, 15, 1, 2, 4, 6, 7, 8, 9, 10, 11, 12, 13, 14]
    changes, readout = readout_changes(COUNTS, order)
    vcd = read_vcd(write_logic_vcd(tmp_path / "logic.vcd", changes, form))
    schedule = read_readout(write_readout(tmp_path / "readout.csv", readout))
    counts = read_counts(vcd, schedule)
    assert [counts[address] for address in range(16)] == COUNTS
    assert good_counts(counts) == 12


@pytest.mark.parametrize("case, message", [
    ("unknown data", "count_data.*reads"),
    ("wrong address", "count_addr reads 3, not 4"),
    ("after the dump", "ends at"),
])
def test_bad_readouts_raise(tmp_path, case, message):
    print(f"bad readout: {case}")
    counts = list(COUNTS)
    if case == "unknown data":
        counts[6] = "000000000000x001"
    changes, readout = readout_changes(counts)
    if case == "wrong address":
        readout[4] = (readout[3][0] + 1e-9, 4)
        readout.sort()
    if case == "after the dump":
        readout[15] = (1e-6, 15)
    vcd = read_vcd(write_logic_vcd(tmp_path / "logic.vcd", changes, "named"))
    with pytest.raises(MeasureError, match=message):
        read_counts(vcd, read_readout(write_readout(tmp_path / "readout.csv", readout)))


@pytest.mark.parametrize("text, message", [
    ("", "header must be"),
    ("time,address\n1,0\n", "header must be"),
    ("time_ns,address\n" + "".join(f"{10 * a},{a}\n" for a in range(15)), "missing \\[15\\]"),
    ("time_ns,address\n" + "".join(f"{10 * a},{a % 15}\n" for a in range(16)), "repeated \\[0\\]"),
    ("time_ns,address\n" + "".join(f"{10 * a},{a}\n" for a in range(16)) + "170,16\n", "not 0 to 15"),
    ("time_ns,address\n10,zero\n", "not understood"),
    ("time_ns,address\n10,0,1\n", "not understood"),
    ("time_ns,address\ninf,0\n", "has time"),
    ("time_ns,address,expected\n10,0\n", "not understood"),
    ("time_ns,address,expected\n10,0,two\n", "not understood"),
    ("time_ns,address,expected\n10,0,65536\n", "not 0 to 65535"),
])
def test_bad_readout_schedules_raise(tmp_path, text, message):
    print(f"bad readout schedule, expecting: {message}")
    path = tmp_path / "readout.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_readout(path)


def command(module, arguments, environment=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_strobes_command(tmp_path):
    print("strobe command line, explicit file and run folder")
    sequence = droop_sequence()
    del sequence[5]
    write_logic_vcd(tmp_path / "logic.vcd", strobe_changes(sequence), "bits")
    result = command("measure.strobes", ["--vcd", str(tmp_path / "logic.vcd"), "--expect", "droop"])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["strobe_count = 15", "strobe_errors = 1"]
    result = command("measure.strobes", ["--expect", "none"], {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["strobe_count = 15", "strobe_errors = 15"]
    result = command("measure.strobes", ["--expect", "droop", "--out-vector", "outputs"],
                     {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1 and result.stdout == ""


@pytest.mark.parametrize("case", ["no SIGNOFF_DIR", "garbled", "no expectation"])
def test_strobes_command_fails_without_figures(tmp_path, case):
    print(f"strobe command line failure: {case}")
    path = write_logic_vcd(tmp_path / "logic.vcd", strobe_changes(droop_sequence()), "named")
    environment = {"SIGNOFF_DIR": str(tmp_path)}
    arguments = ["--expect", "droop"]
    if case == "no SIGNOFF_DIR":
        environment = {}
    if case == "garbled":
        path.write_text(path.read_text().replace("#", "@", 3))
    if case == "no expectation":
        arguments = []
    result = command("measure.strobes", arguments, environment)
    assert result.returncode != 0
    assert result.stdout == ""


def test_count_errors_against_expected_counts(tmp_path):
    print("histogram readout: counters against their expected counts")
    changes, readout = readout_changes(COUNTS)
    vcd = read_vcd(write_logic_vcd(tmp_path / "logic.vcd", changes, "bits"))
    expected = list(COUNTS)
    expected[0], expected[8] = 2, 65534
    path = tmp_path / "readout.csv"
    path.write_text("time_ns,address,expected\n" +
                    "".join(f"{time * 1e9:.3f},{address},{expected[address]}\n" for time, address in readout))
    schedule = read_readout(path)
    assert [row[2] for row in sorted(schedule, key=lambda row: row[1])] == expected
    assert count_errors(read_counts(vcd, schedule), schedule) == 2

    write_logic_vcd(tmp_path / "packed.vcd", changes, "packed")
    result = command("measure.counts", ["--schedule", str(path), "--vcd", str(tmp_path / "packed.vcd")])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["count_errors = 2"]


def test_counts_command(tmp_path):
    print("counter command line, good and failing")
    changes, readout = readout_changes(COUNTS)
    write_logic_vcd(tmp_path / "logic.vcd", changes, "packed")
    schedule = write_readout(tmp_path / "readout.csv", readout)
    result = command("measure.counts", ["--schedule", str(schedule)], {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["good_counts = 12"]

    schedule.write_text(schedule.read_text().rsplit("\n", 2)[0] + "\n")
    result = command("measure.counts", ["--schedule", str(schedule), "--vcd", str(tmp_path / "logic.vcd")])
    assert result.returncode == 1
    assert result.stdout == ""
    assert "missing [15]" in result.stderr
