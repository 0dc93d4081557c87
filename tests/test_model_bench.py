"""Model bench helpers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
from measure.dispersion import Step  # noqa: E402


def test_input_crossing_of_known_ramp():
    print("a ramp from 0.5 V to 0.9 V over 4 ns crosses 0.6 V at 1 ns, and falls back through it at 9 ns")
    points = [(0.0, 0.5), (4.0, 0.9), (8.0, 0.9), (10.0, 0.5)]
    assert characterise.input_crossing(points, 0.6, 1, 0.0) == pytest.approx(1.0)
    assert characterise.input_crossing(points, 0.6, -1, 0.0) == pytest.approx(9.5)
    assert characterise.input_crossing(points, 0.95, 1, 0.0) is None


def test_model_delays_take_the_first_flip_of_the_right_sense():
    print("rise at tap 3 crosses at 10.015 ns; flips of other lines and the wrong sense are ignored")
    tap = characterise.tap_voltage(3)
    points = [(0.0, tap - 0.1), (10.0, tap - 0.1), (10.03, tap + 0.1), (20.0, tap + 0.1)]
    flips = [(3, 9.0, 0), (2, 10.2, 1), (3, 10.4, 0), (3, 10.615, 1), (3, 11.0, 1)]
    delays = characterise.model_delays(points, [Step(10.0, 3, "rise", 100.0)], flips)
    assert delays == [pytest.approx(0.6)]


def test_model_delays_fail_when_the_line_never_fires():
    print("a fall that the model never answers must stop the bench")
    tap = characterise.tap_voltage(0)
    points = [(0.0, tap + 0.1), (10.0, tap + 0.1), (10.03, tap - 0.1), (20.0, tap - 0.1)]
    with pytest.raises(SystemExit):
        characterise.model_delays(points, [Step(10.0, 0, "fall", 100.0)], [(0, 10.5, 1)])


def test_ideal_step_delay():
    print("a 20 mV step from 100 mV away reaches its overdrive 5 ps after the crossing: 2.5 ps earlier")
    assert characterise.ideal_step_delay(0.5, 20) == pytest.approx(0.4975)
    assert characterise.ideal_step_delay(0.5, 200) == pytest.approx(0.49)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_t0_recovers_a_known_curve(order):
    print(f"d = 0.3 ns + 6 mV ns / V recovers t0 = 0.3 ns (points in order {order})")
    overdrives = [14, 25, 40, 70, 140, 220][::order]
    delays = [0.3 + 6.0 / v for v in overdrives]
    assert characterise.fit_t0(overdrives, delays) == pytest.approx(0.3, abs=1e-9)


def test_fit_t0_stays_under_the_fastest_point():
    print("a curve that flattens early still leaves every point 20 ps above t0")
    overdrives = [14, 25, 40, 70, 140, 220]
    delays = [0.60, 0.52, 0.46, 0.42, 0.405, 0.40]
    assert characterise.fit_t0(overdrives, delays) <= 0.38 + 1e-12
