"""Disturbance of a quiet node after each step."""

import numpy as np
import pytest

from measure import MeasureError
from measure.dispersion import Step
from measure.disturbance import disturbance_figures, step_disturbance
from measure.waves import Waves

BASE = 0.72


def triangle_kick(time, start, peak, width):
    """Triangular excursion of the given peak, rising for width/2 after start and falling back."""
    half = width / 2
    rising = np.clip((time - start) / half, 0, 1)
    falling = np.clip((start + width - time) / half, 0, 1)
    return peak * np.minimum(rising, falling)


def table(kicks, stop=60e-9):
    time = np.linspace(0, stop, 60001)
    values = np.full_like(time, BASE)
    for start, peak, width in kicks:
        values += triangle_kick(time, start, peak, width)
    return Waves("synthetic", ["time", "tap3"], np.column_stack([time, values]))


def test_known_peak_and_integral():
    print("disturbance: 2 mV triangle 1 ns wide gives 2 mV and 1 mV ns")
    waves = table([(10e-9, 2e-3, 1e-9)])
    peak, integral = step_disturbance(waves.time, waves.column("tap3"), 10e-9)
    assert peak == pytest.approx(2e-3, rel=1e-3)
    assert integral == pytest.approx(1e-12, rel=1e-2)


def test_negative_kick_counts_by_magnitude():
    print("disturbance: a dip counts like a bump")
    waves = table([(10e-9, -3e-3, 1e-9)])
    peak, integral = step_disturbance(waves.time, waves.column("tap3"), 10e-9)
    assert peak == pytest.approx(3e-3, rel=1e-3)
    assert integral == pytest.approx(1.5e-12, rel=1e-2)


@pytest.mark.parametrize("order", [(1e-3, 4e-3), (4e-3, 1e-3)])
def test_worst_step_in_either_order(order):
    print(f"disturbance: worst of kicks {order}")
    waves = table([(10e-9, order[0], 1e-9), (30e-9, order[1], 1e-9)])
    steps = [Step(10.0, 3, "rise", 20.0), Step(30.0, 3, "fall", 20.0)]
    figures = disturbance_figures(waves, steps, "tap3")
    assert figures["tap3_kick_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["tap3_kick_mvns"] == pytest.approx(2.0, rel=1e-2)


def test_missing_column_fails():
    print("disturbance: a missing node is an error")
    waves = table([(10e-9, 1e-3, 1e-9)])
    with pytest.raises(MeasureError):
        disturbance_figures(waves, [Step(10.0, 3, "rise", 20.0)], "nbias")


def test_window_past_the_data_fails():
    print("disturbance: a step too near the end of the data is an error")
    waves = table([(10e-9, 1e-3, 1e-9)], stop=11e-9)
    with pytest.raises(MeasureError):
        disturbance_figures(waves, [Step(10.0, 3, "rise", 20.0)], "tap3")
