"""Model bench helpers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import fit  # noqa: E402


def test_level_crossing_of_known_line():
    print("y = 2x crosses 0.5 at x = 0.25; a level it never reaches gives None")
    x = np.linspace(0.0, 1.0, 11)
    assert characterise.level_crossing(x, 2 * x, 0.5) == pytest.approx(0.25)
    assert characterise.level_crossing(x, 2 * x, 3.0) is None
    assert characterise.level_crossing(x, -2 * x, -0.5) is None


def test_ramp_sequence_slopes_and_holds():
    print("a 20 mV/ns rail ramp is 13.3 mV/ns at CMP_IN and holds 10 ns at each turn")
    points, turns, end = characterise.ramp_sequence((20.0, 5.0))
    slopes = [(v1 - v0) / (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]
    assert slopes[0] == pytest.approx(-20e-3 * 2 / 3)
    assert slopes[1] == pytest.approx(20e-3 * 2 / 3)
    assert slopes[2] == pytest.approx(-5e-3 * 2 / 3)
    holds = [t1 - t0 for (t0, v0), (t1, v1) in zip(points[1:], points[2:]) if v1 == v0]
    assert holds == pytest.approx([10.0, 10.0, 10.0, 10.0])
    assert [edge for _, _, edge in turns] == ["fall", "rise", "fall", "rise"]
    assert min(v for _, v in points) == pytest.approx(0.92 * 2 / 3)
    assert end == pytest.approx(points[-1][0])


def test_thin_keeps_the_corner_of_a_step():
    print("a rest then a step keeps the last point of the rest and the points of the edge")
    time = np.arange(0.0, 10.0, 0.5)
    volts = np.where(time < 5.0, 0.6, 0.7)
    kept = characterise.thin(time, volts)
    assert (4.5, 0.6) in [(t, v) for t, v in kept]
    assert (5.0, 0.7) in [(t, v) for t, v in kept]
    assert kept[0] == (0.0, 0.6) and kept[-1] == (9.5, 0.7)
    assert len(kept) == 4


@pytest.mark.parametrize("order", [1, -1])
def test_model_flip_takes_the_first_flip_of_the_right_sense(order):
    print(f"line 3 rises at 10.6 ns; other lines, falls and flips outside the window are ignored ({order})")
    flips = [(3, 9.0, 1), (2, 10.2, 1), (3, 10.4, 0), (3, 10.6, 1), (3, 11.0, 1)][::order]
    flips.sort(key=lambda flip: flip[1])
    assert characterise.model_flip(flips, 3, 1, 10e-9, 20e-9) == pytest.approx(10.6e-9)
    assert characterise.model_flip(flips, 3, -1, 10e-9, 20e-9) == pytest.approx(10.4e-9)
    assert characterise.model_flip(flips, 5, 1, 10e-9, 20e-9) is None


def test_read_sweep_fails_on_a_garbled_table(tmp_path):
    print("a sweep table with a word among its numbers must stop the bench")
    path = tmp_path / "dc.txt"
    rows = "\n".join(f"{0.6 + i * 1e-3} {0.6 + i * 1e-3} 0.0" for i in range(12))
    path.write_text("v-sweep v(cmp_in) v(therm0)\n" + rows.replace("0.0", "nan?", 1) + "\n")
    with pytest.raises(SystemExit):
        characterise.read_sweep(path)


def test_curve_inverts_a_known_transfer():
    print("u = 5 vid gives vrest(u) = u / 5 on the 1 mV grid of u, and y = 0.5 - 10 vid a gain of 2")
    vid = np.linspace(-0.05, 0.05, 1001)
    curve = fit.Curve(vid, 5 * vid, 0.5 - 10 * vid)
    assert curve.u[0] == pytest.approx(-0.25) and curve.u[-1] == pytest.approx(0.25)
    assert np.interp(0.1, curve.u, curve.vrest) == pytest.approx(0.02)
    assert curve.rest_of(-0.01) == pytest.approx(-0.05)
    assert curve.miller[len(curve.u) // 2] == pytest.approx(2.0, rel=1e-3)


def test_drive_is_flat_beyond_the_end_knots():
    print("a drive linear in the knots holds its end values past 220 mV")
    values = np.tile(fit.KNOTS * 1e10, (2, 1))
    drive = fit.drive_of(np.array([0.03, 0.5]), values)
    assert drive == pytest.approx([3e8, 0.22e10])


def second_stage_event(slope_volts_per_s, sense=1):
    time = np.arange(1, 400) * fit.STEP
    path = sense * (slope_volts_per_s * time - 0.1)
    return characterise.Event(0, sense, time, path, float(path[0]), np.full(len(fit.LEVELS), np.nan), 0.0), path


@pytest.mark.parametrize("sense", [1, -1])
def test_second_stage_fires_where_a_ramp_of_u_reaches_its_level(sense):
    print(f"with a short time constant p follows u, so it fires where u reaches the level ({sense})")
    event, path = second_stage_event(1e8, sense)
    times, slopes = fit.second_fire(event, path, np.array([1e-15]), np.array([0.2]), np.array([0.002]))
    assert times[0] == pytest.approx(1.02e-9, abs=fit.STEP)
    assert slopes[0] == pytest.approx(1e8, rel=1e-6)


def test_second_stage_fit_recovers_a_known_delay():
    print("line times 150 ps after the stage fires, on two slopes, give back a 150 ps delay")
    events, paths = [], []
    for slope in (1e8, 4e8):
        event, path = second_stage_event(slope)
        times, _ = fit.second_fire(event, path, np.array([fit.TAUS[2]]), np.array([fit.HOLDS[3]]),
                                   np.array([fit.FIRES[4]]))
        events.append(event._replace(line_time=times[0] + 150e-12))
        paths.append(path)
    result = fit.fit_second_stage(events, paths, [1.0, 1.0])
    assert result["miss"] < 2e-12
    for event, path in zip(events, paths):
        times, slopes = fit.second_fire(event, path, np.array([result["tau"]]), np.array([result["hold"]]),
                                        np.array([result["fire"]]))
        predicted = times[0] + fit.buffer_delay(result["delay"], result["slope"], slopes[0])
        assert predicted == pytest.approx(event.line_time, abs=2e-12)


@pytest.mark.parametrize("k, tap", [(1, 0), (2, 3), (4, 3), (5, 7), (6, 7), (7, 7), (0, 0)])
def test_nearest_tap(k, tap):
    print(f"comparator {k} takes the drive of TAP{tap}, the nearest, the upper one on a tie")
    assert characterise.nearest_tap(k) == tap
