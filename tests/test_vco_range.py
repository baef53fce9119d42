"""Tests of benches/vco_range.py's band figures (signals with known answers)."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("vco_range", os.path.join(ROOT, "benches", "vco_range.py"))
vco_range = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco_range)


def test_known_bands():
    # three bands, CB = 0 highest: spans 40, 30, 20 MHz
    fmin = [5.020e9, 5.000e9, 4.990e9]
    fmax = [5.060e9, 5.030e9, 5.010e9]
    fig = vco_range.band_figures(fmin, fmax)
    assert fig["fmin_ghz"] == pytest.approx(4.990)
    assert fig["fmax_ghz"] == pytest.approx(5.060)
    # overlap(0) = (5.030 - 5.020) / 0.040 = 25 %; overlap(1) = (5.010 - 5.000) / 0.030 = 33.3 %
    assert fig["overlap_min_pct"] == pytest.approx(25.0)
    assert fig["overlap_min_code"] == 0
    # steps: max(20, 30) = 30 MHz and max(10, 20) = 20 MHz
    assert fig["coarse_step_max_mhz"] == pytest.approx(30.0)
    assert fig["span_min_mhz"] == pytest.approx(20.0)
    assert fig["step_span_ratio"] == pytest.approx(1.5)


def test_worst_overlap_in_either_order():
    # the same two overlaps in the other order: the worst is now at code 1
    fmin = [5.020e9, 5.010e9, 4.990e9]
    fmax = [5.050e9, 5.030e9, 5.015e9]
    fig = vco_range.band_figures(fmin, fmax)
    # overlap(0) = 10/30 = 33.3 %; overlap(1) = 5/20 = 25 %
    assert fig["overlap_min_pct"] == pytest.approx(25.0)
    assert fig["overlap_min_code"] == 1


def test_gap_is_negative_overlap():
    fig = vco_range.band_figures([5.05e9, 5.00e9], [5.09e9, 5.04e9])
    assert fig["overlap_min_pct"] == pytest.approx(-25.0)


def test_bad_input_fails():
    with pytest.raises(ValueError):
        vco_range.band_figures([5.0e9], [5.1e9])
    with pytest.raises(ValueError):
        vco_range.band_figures([5.0e9, 4.9e9], [5.1e9])
    # VCTRL up lowers the frequency: a wrong sign must fail
    with pytest.raises(ValueError):
        vco_range.band_figures([5.1e9, 5.0e9], [5.05e9, 4.95e9])
