"""Dispersion ratio of the two comparator variants."""

import pytest

from measure import MeasureError
from measure.ratio import ratio_figures


def figures(disp_ps, rise_ps=0.0, fall_ps=0.0, delay_ns=1.0):
    return {"disp_ps": disp_ps, "disp_rise_ps": rise_ps, "disp_fall_ps": fall_ps, "delay_20mv_ns": delay_ns}


def test_ratio_is_block_over_plain():
    print("ratio: 200 ps against 800 ps")
    result = ratio_figures(figures(200.0, 150.0, 120.0, 0.9), figures(800.0, 700.0, 600.0, 1.4))
    assert result["disp_ratio"] == pytest.approx(0.25)
    assert result["disp_rise_ps_block"] == 150.0
    assert result["disp_fall_ps_plain"] == 600.0
    assert result["delay_20mv_ns_plain"] == 1.4


def test_ratio_order_matters():
    print("ratio: swapped variants give the inverse")
    assert ratio_figures(figures(800.0), figures(200.0))["disp_ratio"] == pytest.approx(4.0)


def test_zero_plain_dispersion_fails():
    print("ratio: no dispersion without the block is an error")
    with pytest.raises(MeasureError):
        ratio_figures(figures(100.0), figures(0.0))
