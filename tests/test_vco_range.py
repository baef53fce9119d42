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


def test_extremes_in_the_middle_of_the_band_set():
    # five bands, CB = 0 highest, but the highest top and the lowest bottom belong to middle bands (a coarse cell
    # out of order), and the largest step, the smallest span and the least overlap each sit mid-set
    fmin = [5.100e9, 5.080e9, 5.040e9, 4.950e9, 4.990e9]
    fmax = [5.160e9, 5.170e9, 5.110e9, 5.000e9, 5.040e9]
    fig = vco_range.band_figures(fmin, fmax)
    assert fig["fmin_ghz"] == pytest.approx(4.950)                  # band 3, not the last band
    assert fig["fmax_ghz"] == pytest.approx(5.170)                  # band 1, not band 0
    # spans 60, 90, 70, 50, 50 MHz; the smallest, 50, at band 3 (and 4)
    assert fig["span_min_mhz"] == pytest.approx(50.0)
    # steps: max(20, -10) = 20, max(40, 60) = 60, max(90, 110) = 110, max(-40, -40) = -40: the largest at 2 -> 3
    assert fig["coarse_step_max_mhz"] == pytest.approx(110.0)
    assert fig["step_span_ratio"] == pytest.approx(110.0 / 50.0)
    # overlaps: (5.170-5.100)/60 = 116.7 %, (5.110-5.080)/90 = 33.3 %, (5.000-5.040)/70 = -57.1 %, (5.040-4.950)/50
    # = 180 %: the least at code 2
    assert fig["overlap_min_pct"] == pytest.approx(-40 / 70 * 100)
    assert fig["overlap_min_code"] == 2


def test_extremes_in_the_middle_other_order():
    # the same kinds of extremes at other positions: lowest bottom at band 1, highest top at band 2; the least
    # overlap, the largest step and the smallest span at the head, then moved to the middle below
    fmin = [5.100e9, 4.940e9, 5.060e9, 5.000e9]
    fmax = [5.160e9, 5.030e9, 5.180e9, 5.080e9]
    fig = vco_range.band_figures(fmin, fmax)
    assert fig["fmin_ghz"] == pytest.approx(4.940)
    assert fig["fmax_ghz"] == pytest.approx(5.180)
    # spans 60, 90, 120, 80: the smallest at band 0
    assert fig["span_min_mhz"] == pytest.approx(60.0)
    # steps: max(160, 130) = 160, max(-120, -150) = -120, max(60, 100) = 100
    assert fig["coarse_step_max_mhz"] == pytest.approx(160.0)
    # overlaps: (5.030-5.100)/60 = -116.7 %, (5.180-4.940)/90 = 266.7 %, (5.080-5.060)/120 = 16.7 %
    assert fig["overlap_min_pct"] == pytest.approx(-70 / 60 * 100)
    assert fig["overlap_min_code"] == 0
    # moved to the middle: a wide band in front shifts the least overlap to code 1 (its own overlap is -40 %) and
    # the largest step to 1 -> 2; the smallest span is still band 0's old 60 MHz, now band 1
    fig = vco_range.band_figures([5.2e9] + fmin, [5.3e9] + fmax)
    assert fig["overlap_min_code"] == 1
    assert fig["overlap_min_pct"] == pytest.approx(-70 / 60 * 100)
    assert fig["coarse_step_max_mhz"] == pytest.approx(160.0)
    assert fig["span_min_mhz"] == pytest.approx(60.0)
